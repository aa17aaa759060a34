* passive low-pass of the cancellation loop, one rc per output
.subckt lpf vss inp inn outp outn fast

* 9.9 Mohm per side: nine 1.1 Mohm sections bypassed by fast, one 100 kohm section left in
xrp1 inp rp1 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp6 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp7 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp8 rp7 rp8 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp9 rp8 midp vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrp10 midp outp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrn1 inn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn4 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn5 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn6 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn7 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn8 rn7 rn8 vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn9 rn8 midn vss sky130_fd_pr__res_high_po w=0.35 l=1100
xrn10 midn outn vss sky130_fd_pr__res_high_po w=0.35 l=100

* bypass switches
xmbp inp fast midp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn inn fast midn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 16 pF each, drawn over its own resistor
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=89 l=89
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=89 l=89

* estimated wire loads
cwmidp midp vss 5f
cwmidn midn vss 5f
.ends lpf
