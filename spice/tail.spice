* Cascoded tail mirror, current set by the bank code

.subckt tail out vbn vcasc code0 code1 code2 code3 vss

* Base, 60 fingers of the bias block's 4/0.5 reference finger (25 uA) for 1.5 mA at code 0
xmbot mid vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=60
+ ad=34.8 as=35.96 pd=257.4 ps=265.98

* Code segments of 4, 8, 16 and 32 fingers, 0.1 mA a code step, so the current follows
* the tank resistance, which falls about twofold from code 0 to code 15
xmb0 seg0 vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xmb1 seg1 vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
xmb2 seg2 vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22
xmb3 seg3 vbn vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32
+ ad=18.56 as=19.72 pd=137.28 ps=145.86

* Segment switches into the shared cascode, gated by the code pins. At 2 um of width
* for every 25 uA finger each drops under 10 mV, so the segments keep the base's ratio.
xms0 seg0 code0 mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xms1 seg1 code1 mid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xms2 seg2 code2 mid vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
xms3 seg3 code3 mid vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16
+ ad=9.28 as=10.44 pd=68.64 ps=77.22

* Cascode at half the bottom's current density at code 15, so its saturation voltage and
* the tail's lowest working voltage stay low at ss, 105 C, where the forward bias is weakest
xmcas out vcasc mid vss sky130_fd_pr__nfet_01v8 w=960 l=0.5 nf=240
+ ad=139.2 as=140.36 pd=1029.6 ps=1038.18
.ends tail
