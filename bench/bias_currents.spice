bias currents: one mirror unit on each distributed line, fed from the bench reference
.include parts/rig.spice

* supply, and the reference from a pfet mirror on its own rail
vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail refout ref_mirror
vpin refout ibias 0
vpd pd 0 0

xdut vdd 0 ibias pd nb nbs nbt pb vbcg vhold bias

* one unit of each line's mirror, its drain held
vdrain_nb drain_nb 0 0.6
xunit_nb drain_nb nb 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=14.32 ps=14.32
vdrain_nbs drain_nbs 0 0.6
xunit_nbs drain_nbs nbs 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.9 pd=18.32 ps=22.9
vdrain_nbt drain_nbt 0 0.6
xunit_nbt drain_nbt nbt 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
vdrain_pb drain_pb 0 1.0
xunit_pb drain_pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=23.16 ps=23.16

* gate lines
cvbcg vbcg 0 100f
cvhold vhold 0 100f

.control
op
let nb_unit_ua = -1e6*i(vdrain_nb)
let nbs_unit_ua = -1e6*i(vdrain_nbs)
let nbt_unit_ua = -1e6*i(vdrain_nbt)
let pb_unit_ua = 1e6*i(vdrain_pb)
let headroom_v = v(vdd)-v(ibias)
let reference_ua = 1e6*i(vpin)
let vbcg_v = v(vbcg)
let vhold_v = v(vhold)
print nb_unit_ua nbs_unit_ua nbt_unit_ua pb_unit_ua headroom_v reference_ua vbcg_v vhold_v
.endc
.end
