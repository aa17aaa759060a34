* bias distribution with power-down switches
.subckt bias vdd vss ibias pd nb nbs nbt pb vbcg vhold

* pd inverter
xmip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ina replica, on the reference in both states, so vhold is ina's level in either
* m1's density and finger length; rhold sets ina near 0.4 V
xmrep ibias rgate vhold vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrhold vhold vss vss sky130_fd_pr__res_high_po w=1.41 l=82.1

* The drain of m1 follows vdd through its load, and its drain-induced barrier lowering moves
* ina by 35 to 110 mV per volt of vdd, the most at ff. xmshift, gated by pc (vdd less a pfet
* vsg), turns on at high vdd and fast corners and takes part of the reference past the replica,
* so rgate falls with vdd as m1's vgs does; the current rejoins at vhold, so the hold level stays.
* xrdeg, about 5 kohm, cuts its slope at ff_hot from 0.22 to 0.15 V/V, against m1's 0.1 V/V.
xrshift ibias rgate vss sky130_fd_pr__res_high_po w=1.41 l=20
xmshift rgate pc shiftsw vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmshiftsw shiftsw pdb shdeg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdeg shdeg vhold vss sky130_fd_pr__res_high_po w=1.41 l=20

* reference copy, a matched replica
xmcopy pc rgate vcopy vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrcopy vcopy vsw vss sky130_fd_pr__res_high_po w=1.41 l=82.1
xmsw vsw pdb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9

* copy's diode, wide for a low vsg so that xmcopy stays saturated at ss_cold
xmpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=212.9 ps=234.2

* ma tails, l=1 at a low density
xmpn nb pc vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=212.9 ps=234.2
xmref nb nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=14.32 ps=14.32

* buf sinks, l=0.5 for a small vdsat on the eye's low excursions
xmps nbs pc vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=212.9 ps=234.2
xmrefs nbs nbs vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9

* tia tails, l=2
xmpt nbt pc vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=212.9 ps=234.2
xmreft nbt nbt vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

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

* estimated wire loads, the bias lines run to every block
cwnb nb vss 40f
cwnbs nbs vss 20f
cwnbt nbt vss 20f
cwpb pb vss 20f
cwvbcg vbcg vss 20f
.ends bias
