* Binary capacitor bank

* One LSB cell
.subckt cap_bank_unit p n code vmid von vdd vss
xcp p a sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, a step of about 27 fF per side once the off-state residue is taken off
xcn n b sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ same plate as xcp so p and n match
xsw a code b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=5 ad=1.392 as=1.392 pd=11.34 ps=11.34 $ about 100 Ohm on at tt and 200 at ss_hot, a unit Q near 20 at code 15 without more off-state capacitance. Odd nf keeps a and b symmetric
xra a bias vss sky130_fd_pr__res_high_po w=0.35 l=36 $ about 34 kOhm. An off unit's MIM puts it almost straight across the tank, so at 19 kOhm the seven off units of code 8 took about a fifth of the tank's resistance. The half-size unit still recharges to vmid in a few ns
xrb b bias vss sky130_fd_pr__res_high_po w=0.35 l=36 $ same as xra

* On-state level
xbn bias code von vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel to keep vmid leakage low when hot

* Off-state level
* A low-threshold nfet, because a plain pfet or nfet with its source near vdd/2 sees
* less than its threshold at ss_cold and leaves the nodes low for about 100 us.
xbu bias codeb vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Code inverter
xinvn codeb code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp codeb code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cap_bank_unit

* Four bits, weights 1, 2, 4 and 8
* The on-state level von sits at 0.15 vdd, so an on switch keeps its gate at least
* 0.1 V under 2.0 V against its drain while the bank nodes ripple with the tank's
* common mode at ff and 1.98 V.
.subckt cap_bank p n code0 code1 code2 code3 vmid von vdd vss
xbit0 p n code0 vmid von vdd vss cap_bank_unit

xbit1a p n code1 vmid von vdd vss cap_bank_unit
xbit1b p n code1 vmid von vdd vss cap_bank_unit

xbit2a p n code2 vmid von vdd vss cap_bank_unit
xbit2b p n code2 vmid von vdd vss cap_bank_unit
xbit2c p n code2 vmid von vdd vss cap_bank_unit
xbit2d p n code2 vmid von vdd vss cap_bank_unit

xbit3a p n code3 vmid von vdd vss cap_bank_unit
xbit3b p n code3 vmid von vdd vss cap_bank_unit
xbit3c p n code3 vmid von vdd vss cap_bank_unit
xbit3d p n code3 vmid von vdd vss cap_bank_unit
xbit3e p n code3 vmid von vdd vss cap_bank_unit
xbit3f p n code3 vmid von vdd vss cap_bank_unit
xbit3g p n code3 vmid von vdd vss cap_bank_unit
xbit3h p n code3 vmid von vdd vss cap_bank_unit
.ends cap_bank
