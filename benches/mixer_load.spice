* Mixer switch load

.subckt mixer_load outp outn vgb vsrc vdrn vss

* Switch gates on outp
* Each 10/0.15 gate is 8 to 13 fF, so the 7.4 x 7.4 MIM (114 fF) is about ten
* times it. The 20 kOhm bias resistor is well above the gate reactance.
xccp1 outp gp1 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xrbp1 gp1 vgb vss sky130_fd_pr__res_high_po w=0.35 l=19
xmp1 vdrn gp1 vsrc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xccp2 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xrbp2 gp2 vgb vss sky130_fd_pr__res_high_po w=0.35 l=19
xmp2 vdrn gp2 vsrc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Switch gates on outn
xccn1 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xrbn1 gn1 vgb vss sky130_fd_pr__res_high_po w=0.35 l=19
xmn1 vdrn gn1 vsrc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xccn2 outn gn2 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xrbn2 gn2 vgb vss sky130_fd_pr__res_high_po w=0.35 l=19
xmn2 vdrn gn2 vsrc vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Wire estimate
cwirep outp vss 20f
cwiren outn vss 20f

.ends mixer_load
