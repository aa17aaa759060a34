* bias distribution with power-down switches
.subckt bias vdd vss ibias pd nb pb vbcg vhold

* pd inverter
xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ibias steering: the mirror when active, the ina replica in power-down
xms1 ibias pdb nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2 ibias pd vhold vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet mirror reference, the 20 uA unit
xmref nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet mirror reference, at a low density for a small tail vdsat in gm
xmpl pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpref pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23.16 ps=23.16

* tia gate bias: a tenth of m1 at a tenth of its current, on the 0.45 V replica of ina
xmrep vbcg pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23.16 ps=23.16
xmcg vbcg vbcg vhold vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 nf=1 ad=0.93 as=0.93 pd=7.04 ps=7.04
xrhold vhold vss vss sky130_fd_pr__res_high_po w=1.41 l=96.6

* power-down pulls
xmnoff nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpoff pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcgoff vbcg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, the bias lines run to every block
cwnb nb vss 50f
cwpb pb vss 20f
cwvbcg vbcg vss 20f
.ends bias
