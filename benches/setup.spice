* Insphase bench set-up

* Code bits from the code parameter
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* Supply and reference, 50 uA with 1 MOhm in parallel (iref_ua moves it for a margin run)
.param iref_ua=50
vdd vdd 0 {vdd}
iref 0 irefs {iref_ua*1u}
rrefs irefs 0 1meg
vref irefs iref 0

* Code pins through 1 kOhm, held from the operating point
vc0 c0s 0 {bit0*vdd}
vc1 c1s 0 {bit1*vdd}
vc2 c2s 0 {bit2*vdd}
vc3 c3s 0 {bit3*vdd}
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k

* Fine tune through 10 kOhm
vtune vts 0 {0.2+tune*(vdd-0.4)}
rtune vts vtune 10k

* Mixer load bias, from its own sources
* A replica switch from the source level sets the gates about 0.15 V above threshold
* at every corner, so the switches conduct over part of the cycle.
vmsrc msrc 0 0.4
vmdrn mdrn 0 {vdd-0.3}
imgb 0 mgb 400u
xmgb mgb mgb msrc 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
cmgb mgb 0 10p
