shared reference copies: each copy pin held 0.325 V below vdd, the reference from the bench mirror
.include parts/rig.spice

* supply, and the reference from a pfet mirror on its own rail
vdd vdd 0 {vdd}
vref refrail 0 {vdd}
xref refrail refout ref_mirror
vpin refout ibias 0

xdut vdd 0 ibias copy1 copy2 copy3 copy4 refshare

* each copy sourced into a pin held where a channel's ibias sits at ss_cold
vcopy1 vdd pin1 0.325
vsense1 copy1 pin1 0
vcopy2 vdd pin2 0.325
vsense2 copy2 pin2 0
vcopy3 vdd pin3 0.325
vsense3 copy3 pin3 0
vcopy4 vdd pin4 0.325
vsense4 copy4 pin4 0

.control
op
let copy1_ua = 1e6*i(vsense1)
let copy2_ua = 1e6*i(vsense2)
let copy3_ua = 1e6*i(vsense3)
let copy4_ua = 1e6*i(vsense4)
let copy_min_ua = copy1_ua
let copy_max_ua = copy1_ua
foreach copy copy2_ua copy3_ua copy4_ua
  if $copy < copy_min_ua
    let copy_min_ua = $copy
  end
  if $copy > copy_max_ua
    let copy_max_ua = $copy
  end
end
let copy_spread_ua = copy_max_ua - copy_min_ua
let headroom_v = v(vdd) - v(ibias)
print copy1_ua copy2_ua copy3_ua copy4_ua copy_min_ua copy_spread_ua headroom_v
.endc
.end
