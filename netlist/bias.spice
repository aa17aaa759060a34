* bias distribution with power-down switches
.subckt bias vdd vss ibias pd nb nbs nbt pb vbcg vhold

* pd inverter
xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ina replica, on the reference in both states, so vhold is ina's level in either
* m1's density and finger length; rhold sets ina near 0.4 V, in four straight segments beside rcopy's four
xmrep ibias rgate vhold vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrhold1 vhold rhold1 vss sky130_fd_pr__res_high_po w=1.41 l=20.525
xrhold2 rhold1 rhold2 vss sky130_fd_pr__res_high_po w=1.41 l=20.525
xrhold3 rhold2 rhold3 vss sky130_fd_pr__res_high_po w=1.41 l=20.525
xrhold4 rhold3 vss vss sky130_fd_pr__res_high_po w=1.41 l=20.525

* The drain of m1 follows vdd through its load, and its drain-induced barrier lowering moves
* ina by 35 to 110 mV per volt of vdd, the most at ff. xmshift, gated by pc (vdd less a pfet
* vsg), turns on at high vdd and fast corners and takes part of the reference past the replica,
* so rgate falls with vdd as m1's vgs does; the current rejoins at vhold, so the hold level stays.
* xrdeg, about 5 kohm, cuts its slope at ff_hot from 0.22 to 0.15 V/V, against m1's 0.1 V/V.
xrshift ibias rgate vss sky130_fd_pr__res_high_po w=1.41 l=20
xmshift rgate pc shiftsw vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmshiftsw shiftsw pdb shdeg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdeg shdeg vhold vss sky130_fd_pr__res_high_po w=1.41 l=20

* reference copy, a matched replica drawn beside xmrep; its switch is two single fingers
xmcopy pc rgate vcopy vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrcopy1 vcopy rcopy1 vss sky130_fd_pr__res_high_po w=1.41 l=20.525
xrcopy2 rcopy1 rcopy2 vss sky130_fd_pr__res_high_po w=1.41 l=20.525
xrcopy3 rcopy2 rcopy3 vss sky130_fd_pr__res_high_po w=1.41 l=20.525
xrcopy4 rcopy3 vsw vss sky130_fd_pr__res_high_po w=1.41 l=20.525
xmsw1 vsw pdb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsw2 vsw pdb vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* copy's diode, wide for a low vsg so that xmcopy stays saturated at ss_cold
* the four pc mirrors are ten two-finger units each, interleaved in two rows as a common centroid
xmpc1 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc2 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc3 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc4 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc5 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc6 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc7 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc8 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc9 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpc10 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42

* ma tails, l=1 at a low density; xmref shares one diffusion with xmpl
xmpn1 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn2 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn3 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn4 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn5 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn6 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn7 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn8 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn9 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpn10 nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmref nb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=14.32 ps=14.32

* buf sinks, l=0.5 for a small vdsat on the eye's low excursions
xmps1 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps2 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps3 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps4 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps5 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps6 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps7 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps8 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps9 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmps10 nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmrefs nbs nbs vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9

* tia tails, l=2
xmpt1 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt2 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt3 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt4 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt5 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt6 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt7 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt8 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt9 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmpt10 nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=3.19 pd=21.29 ps=23.42
xmreft nbt nbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* the dummy fingers at the row ends and beside the nfet diodes are tied wholly to a rail, so LVS drops them

* gm tail, l=0.5
xmpl pb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=14.32 ps=14.32
xmpref pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23.16 ps=23.16

* m1 gate line, opened in power-down while the replica keeps its level
xmcgsw rgate pd vbcg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down pulls
xmnoff nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnsoff nbs pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmntoff nbt pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpoff pb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcoff pc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcgoff vbcg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
