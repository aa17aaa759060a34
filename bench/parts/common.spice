* supplies; the reference current and the next stage have rails of their own so that i(vdd) is the macro's alone
vdd vdd 0 {vdd}
vnext rail 0 {vdd}
vref refrail 0 {vdd}
xref refrail refout ref_mirror
vpin refout ibias 0

* photodiode biased from vpd through 10 kohm, cathode coupled by 10 nF
vbias vpdrail 0 {vpd}
rbias vpdrail cathode 10k
ccouple cathode ina 10n
xpd cathode inb junction photodiode

* next-stage load
xnext outp outn rail next_stage

