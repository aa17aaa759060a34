* shared reference, one current sourced into each channel's ibias
.subckt refshare vdd vss ibias copy1 copy2 copy3 copy4

* input diode and its copy on one diffusion, sharing the source strip; l=8 because the copy's drain
* sits 0.5 V below the diode's at ss_cold, and l=2 lost 4.6% of the current there against the bench
* reference's own 19.63 uA
xmnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=2.32 pd=32.58 ps=16.29
xmnm pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=2.32 pd=32.58 ps=16.29

* pfet diode and the four outputs, each like the single macro's bench reference (40/2 in four
* fingers), so every channel keeps the 0.2 V compliance that its ibias needs at ss_cold; each is
* two units of two fingers, placed a b c d e e d c b a in one row with the diode in the middle
xmpda pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpdb pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo1a copy1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo1b copy1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo2a copy2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo2b copy2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo3a copy3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo3b copy3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo4a copy4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpo4b copy4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends refshare
