flume-rx photodiode receiver front end
=======================================

flume-rx is the receiver front end of a 400 Mb/s optical link, an analog hard macro on
SKY130. It senses both terminals of one photodiode and turns the photocurrent into a
differential voltage for the next stage. The anode is DC-coupled to inb and the cathode is
AC-coupled to ina through an external 10 nF capacitor, so the signal enters a
pseudo-differential common-gate TIA with opposite sign on each side. A two-stage
resistively loaded main amplifier and nfet source followers drive outp and outn.

An average-photocurrent cancellation loop low-pass filters both outputs and returns a
differential current to the TIA inputs through a pfet transconductor. The filter is a
10 MΩ poly line with a 16 pF MIM capacitor on each side, which set a lower cutoff of 11.0 to
17.8 kHz at the locked corners in the CI run of 9a72538 and hold the baseline through runs
of 100 identical digits. A power-down pin turns
every bias line off, and a small sequencer bypasses the filter resistors in two steps for
a counted number of clock cycles after power-down is released.

Block diagram
-------------

::

    vpd - 10 kohm -+- cathode - 10 nF - ina --+
                   |  photodiode              tia - ma - buf -+--- outp, outn --> next stage
                   +- anode ------------- inb --+   ^           |
                                                 gm <- lpf <--+
                                                        ^ fast, partial
    clk, pd ------------------------------------------- seq
    ibias, pd --> bias --> every block

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - tia
     - Common-gate nfet input on each side with poly loads and long-channel tails.
       In power-down ina is held at its operating level by a replica and inb is pulled
       to vss.
   * - ma
     - Two resistively loaded nfet pairs.
   * - buf
     - nfet source followers. In power-down a pfet opens each
       follower's drain and the outputs are pulled to vss.
   * - lpf
     - One 100-segment res_high_po line (about 10 MΩ) and a 3 by 3 MIM array (16 pF) on
       each side, with bypass switches at the taps one and three segments from the output.
   * - gm
     - pfet pair in its own well, drains into ina and inb.
   * - bias
     - The reference from ibias runs through a replica of the TIA's input device in both
       states: its gate is vbcg, its source the level that holds ina in power-down. A
       matched copy feeds a pfet diode, and each line (main amplifier tails, buffer sinks,
       TIA tails, gm tail) is a copy of it into a diode of its devices' length. Power-down
       pulls the lines, never the reference's path.
   * - seq
     - Clock gate, a two-flop release synchroniser and a 5-bit counter on
       sky130_fd_sc_hd cells.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - ina
     - analog input
     - TIA input, AC-coupled to the photodiode cathode by an external 10 nF capacitor
   * - inb
     - analog input
     - TIA input, DC-coupled to the photodiode anode
   * - outp, outn
     - analog output
     - outp - outn rises with photocurrent
   * - ibias
     - analog input
     - 20 µA reference current into the pin, also in power-down. The pin sits 0.35 to
       0.93 V below vdd at the locked corners (reference_headroom row), so the source
       needs 0.3 V of compliance below vdd
   * - pd
     - digital input
     - power-down, active high, asynchronous, and high while the supply ramps
   * - clk
     - digital input
     - 25 MHz sequencer clock

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - °C
   * - Reference current into ibias
     -
     - 20
     -
     - µA
   * - Clock frequency, 0.5 ns edges
     -
     - 25
     -
     - MHz
   * - Photocurrent, on-off keyed at 400 Mb/s
     - 0
     - 15 (average)
     - 30
     - µA

The characteristics below hold for the photodiode and load of the specification: 20 fF
with 10 Ω in series and a 100 fF pad per terminal, reverse-biased from 3.3 V through
10 kΩ, and a next stage made of a pfet_01v8 pair (W/L = 10/0.15) with 50 fF of wiring per
output.

Electrical characteristics
--------------------------

Each block's bias current at every corner is given in Block currents below, from the op
bench of the same run.

.. include:: characteristics.rst

Sensitivity and overload
------------------------

The receiver is specified at 30 µA of peak photocurrent, and works over a wider range.
At the low end the eye closes into the noise, and at the high end the cancellation loop
can no longer hold the baseline through runs of 100 identical digits. In make integrator
at commit 4d846ea the worst corner needs 4.22 µA of peak photocurrent for a 35 mV eye
(ff_hot, transistors), the model needs 2.69 µA for a bit-error ratio of 1e-12 (ff_hot),
and the receiver gives no bit error with a baseline shift of at most 10% up to 614 µA
(ss_hot, transistors). The eye stays at least 35 mV open over 2415 ps of the 2500 ps bit
at 30 µA at every corner.

Each transistor figure comes from a bisection of the peak current with a fixed number of
steps, so it is the smallest (or largest) current that passed, and the tables give the
nearest one that failed. The bit-error ratio comes from the model with Gaussian noise
sized from the noise bench, so it is an estimate from .noise. It is lower than the 35 mV
figure because 35 mV is a fixed opening, while the noise of about 0.19 µA rms needs only
a peak of about 14 times itself.

Near the overload the model's static limiter gives the eye amplitude of the transistors
within 1% at every corner. At ss_cold the transistor eye is about 30% smaller than its
amplitude at 614 µA, because bits that follow a saturated run do not reach their level,
and the static limiter carries no such memory. The model's eye heights there are
therefore optimistic, as the table Model against transistors shows.

.. include:: integrator.rst

Typical curves
--------------

.. figure:: zt.png

   Transimpedance against frequency at the four corners

The transimpedance rises 2.8 to 8.3% above its 10 MHz value between 100 and 160 kHz
(ac bench, CI of 9a72538). The peak comes from the delay of the filter line, which
turns the loop's correction late. The baseline shift after 100 identical digits stays
under 0.18% of the eye amplitude in the same run.

.. figure:: psrr.png

   Supply rejection referred to the input at the four corners

A ripple on vdd reaches the output through the inputs' levels, which follow vbcg and the
input devices' drain-induced barrier lowering, and the photodiode's 10 kΩ bias path turns
a movement of ina into a current into one input only. The plateau below 1 MHz is what the
replica's correction leaves of the barrier lowering. Above it the supply also couples
into vbcg itself. The row asks for at most 10 µA/V from 10 kHz to 400 MHz. These figures
are of the six blocks joined by estimated wires, with the ripple on vdd alone and the
reference current into ibias held steady. The drawn top level's wiring raises them, and
with the reference mirrored from the macro's vdd the row fails.

.. figure:: eye_tt.png

   PRBS7 eye at 400 Mb/s, tt

.. figure:: eye_worst.png

   PRBS7 eye at the corner with the smallest opening

Offset and baseline
-------------------

The offset in the table is the differential output with the photodiode dark, before any
trim, over 30 fixed-seed mismatch samples at each corner. It is the forward path's
mismatch divided by 1 + T0, where T0 is the cancellation loop's gain at DC, combined with
the transconductor's own offset.

With light the loop must also cancel the average photocurrent of 15 µA, and its finite
gain leaves a residual on the output (offset_lit in the characteristics). This is a
baseline shift that depends on the average light level, not an offset of the circuit. It
is proportional to the signal, so the next stage sees it as a shift of the decision
threshold in proportion to the eye, and it falls as T0 rises. The table Lit offset
against the eye amplitude gives it as a share of the eye amplitude at each corner.

Power-down and wake-up
----------------------

With pd high every bias line is off, the follower drains are open, the outputs are pulled
to vss, inb is pulled to vss so that the photocurrent has a path and the photodiode stays
reverse-biased, and ina is held at its operating level by a replica fed from ibias. The
sequencer holds fast and partial high, so both filter capacitors discharge through the
bypass switches and every wake-up starts from the same state. Its clock is gated off, so
the supply current is leakage alone.

When pd falls the sequencer synchronises the release
over two clock edges, then counts 8 and 16 clock cycles and ends the two bypass steps on
flops, so neither switch gate glitches.

.. list-table:: Bypass steps
   :header-rows: 1

   * - Step
     - Filter resistance in circuit
     - Ends on clock edge after pd falls
     - At 25 MHz
   * - deep (fast and partial high)
     - one segment, about 100 kΩ
     - 10
     - 360 to 400 ns
   * - partial (partial high)
     - three segments, about 300 kΩ
     - 18
     - 680 to 720 ns
   * - normal
     - 100 segments, about 10 MΩ
     -
     -

After the partial step the sequencer gates its clock off until pd rises again. The
wake-up time in the table runs from pd falling to the last bit whose eye-centre sample
differs from a receiver that never powered down by more than 10% of the eye amplitude.
It is the worst of the nominal circuit, of mismatch samples, and of releases placed where
the running average of the PRBS7 pattern is highest and lowest, as the Wake-up note's
Runs section describes.

.. figure:: wakeup.png

   Wake-up at the corner with the longest wake-up time

Sequencer
~~~~~~~~~

The stock OpenROAD flow synthesises, places and routes the sequencer on its own for
sky130hd in a 46 µm by 46 µm die. Its final netlist has 46 sky130_fd_sc_hd cells (nine
reset flops, the kit's integrated clock gate, three clock buffers behind the gate, the
flow's port and hold buffers), with 558 µm² of cell area in the flow's report at make.
Yosys's write_spice turns that netlist into SPICE, and the benches simulate it at
transistor level with the receiver. A self-checking Icarus testbench compares the RTL,
with the kit's model of the clock gate, against a reference model of its own over the
bypass steps, short pd pulses at several clock phases, pd rising during either step, and
the gated clock, and a reset test counts unknown outputs once pd has been asserted.

.. list-table:: Sequencer checks, make seq and bash tb/run.sh at commit 03935d6
   :header-rows: 1

   * - Check
     - Result
   * - Failed checks of the testbench
     - 0
   * - Unknown outputs after reset
     - 0
   * - Setup slack, slow Liberty (ss, 1.60 V, 100 °C), 5% derate
     - 36.43 ns
   * - Hold slack, slow Liberty, 5% derate
     - 0.80 ns
   * - Setup slack, fast Liberty (ff, 1.95 V, -40 °C), 5% derate
     - 38.78 ns
   * - Hold slack, fast Liberty, 5% derate
     - 0.125 ns
   * - Routing violations
     - 0

The worst hold check is a counter flop's own feedback through a half adder and a
multiplexer at the fast corner. pd is asynchronous and is not timed. Its release reaches
the counter only through the two-flop synchroniser, and the counter is held cleared until
then.

Supply ramp
~~~~~~~~~~~

pd must be high while the supply ramps. The sequencer has no reset of its own, and with pd
low during the ramp ina would rise from vss to its operating level through the 10 nF
capacitor and the 10 kΩ bias resistor, with a time constant of 100 µs.

Model and million-bit run
-------------------------

The Python model carries the forward path as one real pole and two pole pairs, the
cancellation loop with the filter as a 24-section RC line and its bypass taps, a static
limiter, the lit offset and the input-referred noise. The limiter is fitted to a DC sweep
of the photocurrent with the loop held at its 15 µA level, over the swing of peaks up to
2 mA, which holds the stated overload (Sensitivity and overload), in steps of 2.5 µA
within 100 µA of that level and 25 µA beyond, each point weighed by the current it stands
for. Its parameters come
from block runs of the receiver at each corner, with every block extracted. In the model
bench of make million at commit 334f8de its noiseless eye at 30 µA is within 0.47%
(ff_hot) to 3.4% (ss_cold) of the transistor eye, and its loop gain is 10.0 to 26.2 over
the corners. The million-bit runs below come from the same runs.

.. include:: million.rst

Layout
------

The macro is drawn: layout/flume_rx.tcl places the six analog blocks, each drawn in Magic
from the kit's device generators, and the sequencer as the stock flow routes it, and joins
them with straight routes on metal2 to metal5 (Floorplan and matching). ``make macro``
writes its GDS, its LEF with pins and obstructions, and its extracted netlist into
build/macro, and rtl/flume_rx.v is a Verilog blackbox of its ports.

.. figure:: macro_layout.png
   :width: 90%

   The macro, 258 µm by 202 µm

.. list-table:: Pin placement
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Centre (µm from the lower left corner)
   * - ina, inb
     - left
     - metal4
     - y = 5.00 and 9.58, each 86.9 µm from the TIA
   * - vdd, vss
     - left
     - metal4, metal2
     - y = 11.65 to 15.30 and 0.50 to 15.90
   * - outp, outn
     - right
     - metal4
     - y = 85.00 and 86.50
   * - ibias, pd, clk
     - bottom
     - metal3
     - x = 122.84, 236.59 and 237.51

.. list-table:: Drawn blocks, area of each block's own configuration (CI of 6457bed)
   :header-rows: 1

   * - Block
     - Area (µm²)
   * - tia
     - 1,933
   * - gm
     - 2,275
   * - lpf
     - 20,776
   * - ma
     - 2,490
   * - buf
     - 1,216
   * - bias
     - 2,083
   * - seq
     - 2,116
   * - macro
     - 52,116

The macro is 49% over the architecture's 0.035 mm² budget: the filter's 196 µm width and
the row of the five smaller blocks set its outline (Floorplan and matching). signoff's
configuration of the macro (signoff/macro.toml) runs DRC in both decks, LVS of the whole
macro against netlist/flume_rx.spice with the flow's sequencer netlist, and the PRBS7 eye
at tt on the macro extracted as one cell: 415.71 mV and 7.51 mW in the CI run of 6457bed,
against 415.72 mV and 7.51 mW for the receiver's own eye bench in the same run, which
simulates every block and the sequencer extracted one by one with the top level's wires
estimated.

Every row of the receiver in this datasheet comes from benches that simulate the six
blocks and the sequencer extracted from their layouts (capacitance only). The wires of the
top level between them are estimates in those benches, and extracted only in the macro's
eye above. The model's figures come from its fit to those extracted runs.
