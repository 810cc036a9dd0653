* Bias generator

.subckt bias iref vbn vcasc vg vbg vmid vsd von ibb vdd vss

* Reference, low-voltage cascode so its bottom device sees the tail's drain voltage.
* The cascode runs at the tail cascodes' density, so xmr and the tail bottoms share one Vds.
xmrc iref vcasc rmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xmr rmid vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrbn iref vbn vss sky130_fd_pr__res_high_po w=0.35 l=4

* Mirror into the pfet rail, 50 uA
xmn2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74

* Cascode gate
xmp1 vcasc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcb vcasc vcasc vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=2 nf=1
+ ad=0.75 as=0.75 pd=5.78 ps=5.78

* Body-bias reference, a quarter of the 25 uA finger (6.25 uA) sunk from bbgen
xmbb ibb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ladder for the buffer gates, pair gates, bank off-state, varactor and bank on-state
* levels (0.76, 0.69, 0.5, 0.25 and 0.15 of vdd). The pair gates follow vdd, so the tail
* rises and the gate-drain voltage falls at the high supply.
* About 3.4 kOhm in all (0.54 mA), with 2 pF on vmid and von, because a full-scale code
* step pulls the off-state bank nodes from von to vmid, and vmid must recover within a few
* ns to hold the frequency. At twice the resistance and a quarter of the capacitance, vmid
* fell to 0.45 V at ss_cold and the step took over 30 ns to settle.
xl0 vdd vbg vss sky130_fd_pr__res_high_po w=5.73 l=13
xl1 vbg vg vss sky130_fd_pr__res_high_po w=5.73 l=2.97
xl2 vg vmid vss sky130_fd_pr__res_high_po w=5.73 l=10.03
xl3 vmid vsd vss sky130_fd_pr__res_high_po w=5.73 l=13
xl4 vsd von vss sky130_fd_pr__res_high_po w=5.73 l=4.75
xl5 von vss vss sky130_fd_pr__res_high_po w=5.73 l=7.75
xcl0 vg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcl1 vbg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcl2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcl3 vsd vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcl4 von vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends bias
