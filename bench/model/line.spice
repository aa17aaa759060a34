flume_rx model line: resistance and capacitance of the loop filter's lines
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* the p line driven 100 mV above its far end, the n line idle at the output level
xdut 0 inp inn outp outn fast partial lpf
vinp inp 0 dc 0.65 ac 1
vinn inn 0 dc 0.55
vfast fast 0 0
vpartial partial 0 0
vsupply supply 0 {vdd}

* far end held at the output level through a resistor that is opened for the last run
rendp outp endp 1m
vendp endp 0 dc 0.55
rendn outn endn 1m
vendn endn 0 dc 0.55

.control
set num_threads=1

* resistance, normal and with each bypass step
op
let line_ohm = -0.1/i(vinp)
print line_ohm
let vdd_level = v(supply)
set vdd_value = $&vdd_level
alter vpartial dc=$vdd_value
op
let partial_ohm = -0.1/i(vinp)
print partial_ohm
alter vfast dc=$vdd_value
op
let fast_ohm = -0.1/i(vinp)
print fast_ohm
alter vpartial dc=0
alter vfast dc=0

* far end at ac ground, where the line's own capacitance shows a third of itself at the near end
ac lin 1 100 100
let line_pf = 3e12*imag(-i(vinp))/(2*pi*100)
print line_pf

* far end open, which adds the capacitors
alter rendp = 1e15
ac lin 1 1 1
let total_pf = 1e12*imag(-i(vinp))/(2*pi)
print total_pf
.endc
.end
