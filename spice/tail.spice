* Cascoded tail mirror, current set by the bank code

.subckt tail out vbn vcasc code0 code1 code2 code3 vss

* Base, 56 fingers of the bias block's 4/0.5 reference finger (25 uA) for 1.4 mA at code 0
xmbot mid vbn vss vss sky130_fd_pr__nfet_01v8 w=224 l=0.5 nf=56
+ ad=32.48 as=33.64 pd=240.24 ps=248.82

* Code segments of 2, 4, 8 and 40 fingers: 1.4 mA at code 0, 2.4 mA at code 8 and 2.75 mA
* at code 15. The tank resistance falls from code 0 to code 15 and the current rises against
* it. Bit 3 carries more than its binary share, because the upper half of the band needs
* the current for its loop gain and phase noise, while code 0 at ss_cold, with the most
* resistance, would lift the tail and the well towards vdd.
xmb0 seg0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xmb1 seg1 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xmb2 seg2 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
xmb3 seg3 vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40
+ ad=23.2 as=24.36 pd=171.6 ps=180.18

* Segment switches into the shared cascode, gated by the code pins. At 2 um of width
* for every 25 uA finger each drops under 10 mV, so the segments keep the base's ratio.
xms0 seg0 code0 mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
xms1 seg1 code1 mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
xms2 seg2 code2 mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9
xms3 seg3 code3 mid vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20
+ ad=11.6 as=12.76 pd=85.8 ps=94.38

* Cascode at half the bottom's current density at code 15, so its saturation voltage and
* the tail's lowest working voltage stay low at ss, 105 C, where the forward bias is weakest
xmcas out vcasc mid vss sky130_fd_pr__nfet_01v8 w=880 l=0.5 nf=220
+ ad=127.6 as=128.76 pd=943.8 ps=952.38
.ends tail
