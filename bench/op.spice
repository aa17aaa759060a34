flume_rx op: reference headroom, saturation margins, bias currents and the power-down hold
.include parts/rig.spice
.include parts/common.spice
.include parts/sense.spice
.include ../netlist/flume_rx.spice

* analog core, with fast and partial where the sequencer holds them
xdut vdd 0 ina inb outp outn ibias pd fast partial flume_rx_core
vfast fastsrc 0 0
rfast fastsrc fast 1k
vpartial partialsrc 0 0
rpartial partialsrc partial 1k
vpdin pdsrc 0 0
rpd pdsrc pd 100

* light: the average for the operating point, then the eye's two levels with the loop still at the average
iph junction inb pwl(0 15u 10n 15u 10.1n 0 110n 0 110.1n 30u 210n 30u)
istep junction inb dc 0

* signal path
xsm1a xdut.tiaa xdut.vbcg ina 0 nsense w=32 l=0.15 nf=4
xsm1b xdut.tiab xdut.vbcg inb 0 nsense w=32 l=0.15 nf=4
xstaila ina xdut.nbt 0 0 nsense w=120 l=2 nf=4
xstailb inb xdut.nbt 0 0 nsense w=120 l=2 nf=4
xsfirstp xdut.xma.d1n xdut.tiab xdut.xma.t1 0 nsense w=32 l=0.3 nf=4
xsfirstn xdut.xma.d1p xdut.tiaa xdut.xma.t1 0 nsense w=32 l=0.3 nf=4
xsfirsttail xdut.xma.t1 xdut.nb 0 0 nsense w=480 l=1 nf=48
xssecondp xdut.man xdut.xma.d1p xdut.xma.t2 0 nsense w=24 l=0.3 nf=4
xssecondn xdut.map xdut.xma.d1n xdut.xma.t2 0 nsense w=24 l=0.3 nf=4
xssecondtail xdut.xma.t2 xdut.nb 0 0 nsense w=720 l=1 nf=72
xsfollowp xdut.xbuf.dp xdut.map outp 0 nsense w=15 l=0.15 nf=4
xsfollown xdut.xbuf.dn xdut.man outn 0 nsense w=15 l=0.15 nf=4
xssinkp outp xdut.nbs 0 0 nsense w=480 l=0.5 nf=48
xssinkn outn xdut.nbs 0 0 nsense w=480 l=0.5 nf=48
xsgmp inb xdut.filtp xdut.xgm.tail xdut.xgm.tail psense w=576 l=0.5 nf=32
xsgmn ina xdut.filtn xdut.xgm.tail xdut.xgm.tail psense w=576 l=0.5 nf=32
xsgmtail xdut.xgm.tail xdut.pb vdd vdd psense w=300 l=0.5 nf=30

* bias mirror outputs
xscopy xdut.xbias.pc xdut.xbias.rgate xdut.xbias.vcopy 0 nsense w=3.5 l=0.15 nf=1
xsnb xdut.nb xdut.xbias.pc vdd vdd psense w=200 l=0.5 nf=20
xsnbt xdut.nbt xdut.xbias.pc vdd vdd psense w=200 l=0.5 nf=20
xspb xdut.pb xdut.nb 0 0 nsense w=12 l=1 nf=3

.control
set wr_singlescale
define margin(drain, source, saturation) abs(drain-source)-abs(saturation)
save all @m.xsm1a.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xsm1b.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xstaila.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xstailb.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xsfirstp.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xsfirstn.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xsfirsttail.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xssecondp.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xssecondn.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xssecondtail.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xsfollowp.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xsfollown.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xssinkp.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xssinkn.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xsgmp.xdev.msky130_fd_pr__pfet_01v8[vdsat] @m.xsgmn.xdev.msky130_fd_pr__pfet_01v8[vdsat] @m.xsgmtail.xdev.msky130_fd_pr__pfet_01v8[vdsat] @m.xscopy.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xspb.xdev.msky130_fd_pr__nfet_01v8[vdsat] @m.xsnb.xdev.msky130_fd_pr__pfet_01v8[vdsat] @m.xsnbt.xdev.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xscopy.xdev.msky130_fd_pr__nfet_01v8[id] @m.xstaila.xdev.msky130_fd_pr__nfet_01v8[id] @m.xsm1a.xdev.msky130_fd_pr__nfet_01v8[id] @m.xsfirsttail.xdev.msky130_fd_pr__nfet_01v8[id] @m.xssecondtail.xdev.msky130_fd_pr__nfet_01v8[id] @m.xssinkp.xdev.msky130_fd_pr__nfet_01v8[id] @m.xsgmtail.xdev.msky130_fd_pr__pfet_01v8[id]

* dc at 0, 15 and 30 uA with the loop closed
dc istep -15u 15u 15u
let m_m1a = margin(v(xsm1a.dc), v(xsm1a.sc), @m.xsm1a.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_m1b = margin(v(xsm1b.dc), v(xsm1b.sc), @m.xsm1b.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_taila = margin(v(xstaila.dc), v(xstaila.sc), @m.xstaila.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_tailb = margin(v(xstailb.dc), v(xstailb.sc), @m.xstailb.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_firstp = margin(v(xsfirstp.dc), v(xsfirstp.sc), @m.xsfirstp.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_firstn = margin(v(xsfirstn.dc), v(xsfirstn.sc), @m.xsfirstn.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_firsttail = margin(v(xsfirsttail.dc), v(xsfirsttail.sc), @m.xsfirsttail.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_secondp = margin(v(xssecondp.dc), v(xssecondp.sc), @m.xssecondp.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_secondn = margin(v(xssecondn.dc), v(xssecondn.sc), @m.xssecondn.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_secondtail = margin(v(xssecondtail.dc), v(xssecondtail.sc), @m.xssecondtail.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_followp = margin(v(xsfollowp.dc), v(xsfollowp.sc), @m.xsfollowp.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_follown = margin(v(xsfollown.dc), v(xsfollown.sc), @m.xsfollown.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_sinkp = margin(v(xssinkp.dc), v(xssinkp.sc), @m.xssinkp.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_sinkn = margin(v(xssinkn.dc), v(xssinkn.sc), @m.xssinkn.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_gmp = margin(v(xsgmp.dc), v(xsgmp.sc), @m.xsgmp.xdev.msky130_fd_pr__pfet_01v8[vdsat])
let m_gmn = margin(v(xsgmn.dc), v(xsgmn.sc), @m.xsgmn.xdev.msky130_fd_pr__pfet_01v8[vdsat])
let m_gmtail = margin(v(xsgmtail.dc), v(xsgmtail.sc), @m.xsgmtail.xdev.msky130_fd_pr__pfet_01v8[vdsat])
let worst = 1e3
foreach device m1a m1b taila tailb firstp firstn firsttail secondp secondn secondtail followp follown sinkp sinkn gmp gmn gmtail
  let least = vecmin(m_$device)
  if least < worst
    let worst = least
  end
end
let sat_dc_mv = 1000*worst

* active state at the average light
let vdd_level = v(vdd)[1]
set vdd_value = "$&vdd_level"
let headroom_active_v = v(vdd)[1]-v(ibias)[1]
let ina_active = v(ina)[1]
let i_reference_ua = 1e6*i(vpin)[1]
let i_copy_ua = 1e6*@m.xscopy.xdev.msky130_fd_pr__nfet_01v8[id][1]
let i_tia_tail_ua = 1e6*@m.xstaila.xdev.msky130_fd_pr__nfet_01v8[id][1]
let i_tia_input_ua = 1e6*@m.xsm1a.xdev.msky130_fd_pr__nfet_01v8[id][1]
let i_ma_first_ua = 1e6*@m.xsfirsttail.xdev.msky130_fd_pr__nfet_01v8[id][1]
let i_ma_second_ua = 1e6*@m.xssecondtail.xdev.msky130_fd_pr__nfet_01v8[id][1]
let i_buf_ua = 1e6*@m.xssinkp.xdev.msky130_fd_pr__nfet_01v8[id][1]
let i_gm_tail_ua = 1e6*@m.xsgmtail.xdev.msky130_fd_pr__pfet_01v8[id][1]
let i_gm_tail_ua = abs(i_gm_tail_ua)
let idd_active_ma = -1e3*i(vdd)[1]
print headroom_active_v i_reference_ua i_copy_ua i_tia_tail_ua i_tia_input_ua i_ma_first_ua i_ma_second_ua i_buf_ua i_gm_tail_ua idd_active_ma
let m_copy = margin(v(xscopy.dc), v(xscopy.sc), @m.xscopy.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_pb = margin(v(xspb.dc), v(xspb.sc), @m.xspb.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_nb = margin(v(xsnb.dc), v(xsnb.sc), @m.xsnb.xdev.msky130_fd_pr__pfet_01v8[vdsat])
let m_nbt = margin(v(xsnbt.dc), v(xsnbt.sc), @m.xsnbt.xdev.msky130_fd_pr__pfet_01v8[vdsat])
let worst = 1e3
foreach device copy pb nb nbt
  let least = vecmin(m_$device)
  if least < worst
    let worst = least
  end
end
let sat_bias_mv = 1000*worst
print sat_bias_mv

* the eye's levels, 0 and 30 uA held for 100 ns, too short for the filter to follow
alter istep dc=0
tran 0.2n 210n
let m_m1a = margin(v(xsm1a.dc), v(xsm1a.sc), @m.xsm1a.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_m1b = margin(v(xsm1b.dc), v(xsm1b.sc), @m.xsm1b.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_taila = margin(v(xstaila.dc), v(xstaila.sc), @m.xstaila.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_tailb = margin(v(xstailb.dc), v(xstailb.sc), @m.xstailb.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_firstp = margin(v(xsfirstp.dc), v(xsfirstp.sc), @m.xsfirstp.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_firstn = margin(v(xsfirstn.dc), v(xsfirstn.sc), @m.xsfirstn.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_firsttail = margin(v(xsfirsttail.dc), v(xsfirsttail.sc), @m.xsfirsttail.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_secondp = margin(v(xssecondp.dc), v(xssecondp.sc), @m.xssecondp.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_secondn = margin(v(xssecondn.dc), v(xssecondn.sc), @m.xssecondn.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_secondtail = margin(v(xssecondtail.dc), v(xssecondtail.sc), @m.xssecondtail.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_followp = margin(v(xsfollowp.dc), v(xsfollowp.sc), @m.xsfollowp.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_follown = margin(v(xsfollown.dc), v(xsfollown.sc), @m.xsfollown.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_sinkp = margin(v(xssinkp.dc), v(xssinkp.sc), @m.xssinkp.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_sinkn = margin(v(xssinkn.dc), v(xssinkn.sc), @m.xssinkn.xdev.msky130_fd_pr__nfet_01v8[vdsat])
let m_gmp = margin(v(xsgmp.dc), v(xsgmp.sc), @m.xsgmp.xdev.msky130_fd_pr__pfet_01v8[vdsat])
let m_gmn = margin(v(xsgmn.dc), v(xsgmn.sc), @m.xsgmn.xdev.msky130_fd_pr__pfet_01v8[vdsat])
let m_gmtail = margin(v(xsgmtail.dc), v(xsgmtail.sc), @m.xsgmtail.xdev.msky130_fd_pr__pfet_01v8[vdsat])
let worst = 1e3
foreach device m1a m1b taila tailb firstp firstn firsttail secondp secondn secondtail followp follown sinkp sinkn gmp gmn gmtail
  meas tran low min m_$device from=60n to=110n
  meas tran high min m_$device from=160n to=210n
  let least = (low+high-abs(low-high))/2
  if least < worst
    let worst = least
  end
end
let sat_eye_mv = 1000*worst
let sat_dc_mv = dc1.sat_dc_mv
let sat_margin_mv = (sat_dc_mv+sat_eye_mv-abs(sat_dc_mv-sat_eye_mv))/2
print sat_dc_mv sat_eye_mv sat_margin_mv

* power-down, with fast and partial high as the sequencer holds them
alter vpdin dc=$vdd_value
alter vfast dc=$vdd_value
alter vpartial dc=$vdd_value
op
let headroom_pd_v = v(vdd)-v(ibias)
let headroom_active_v = dc1.headroom_active_v
let headroom_v = (headroom_pd_v+headroom_active_v-abs(headroom_pd_v-headroom_active_v))/2
let hold_signed_mv = 1000*(v(ina)-dc1.ina_active)
let hold_error_mv = abs(hold_signed_mv)
let idd_pd_core_ua = -1e6*i(vdd)
print headroom_pd_v headroom_v hold_signed_mv hold_error_mv idd_pd_core_ua
.endc
.end
