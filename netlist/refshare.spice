* shared reference, one current sourced into each channel's ibias
.subckt refshare vdd vss ibias copy1 copy2 copy3 copy4

* input diode and its copy; l=8 because the copy's drain sits 0.5 V below the diode's at ss_cold,
* and l=2 lost 4.6% of the current there against the bench reference's own 19.63 uA
xmnd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnm pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pfet diode and the four outputs, each like the single macro's bench reference, so every channel
* keeps the 0.2 V compliance that its ibias needs at ss_cold
xmpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=11.6 pd=42.9 ps=85.8
xmpo1 copy1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=11.6 pd=42.9 ps=85.8
xmpo2 copy2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=11.6 pd=42.9 ps=85.8
xmpo3 copy3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=11.6 pd=42.9 ps=85.8
xmpo4 copy4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=5.8 as=11.6 pd=42.9 ps=85.8
.ends refshare
