Floorplan and matching
======================

Every analog block of the receiver is drawn: the TIA, the loop's transconductor, the loop
filter, the main amplifier, the buffers and the bias. Each block is one Magic Tcl script
in layout/ that places the kit's device generators, wires them with explicit paths and
vias, labels every port on metal in the top cell and writes build/layout/CELL.gds
(``make layout``). The top level, layout/flume_rx.tcl, places them with the routed
sequencer and joins them, as Top level below describes.

Every bench of the receiver simulates the six blocks and the sequencer extracted from
their layouts (capacitance only), with the top level's estimated wire loads between the
blocks and on the bias lines. The sequencer's layout is the stock flow's GDS with the
kit's cells in it. The macro's own configuration (signoff/macro.toml) simulates the eye
with the whole macro extracted as one cell, the top level's wires included. Each drawn
block also has a configuration of its own in signoff/ with DRC in both decks, LVS and
rows on the block alone.

.. list-table::
   :header-rows: 1

   * - Block
     - Placement
     - Own row
     - Area
   * - tia
     - Tail row (dummy A B B A dummy, units of 60/2) with the input row (the same
       pattern, units of 16/0.15) and the power-down switches above it; the loads
       (5.73 µm by 32.8 µm) side by side in a column beside the tails, between dummy
       resistors 2.85 µm wide; ina and inb enter at the bottom edge under the tail
       drains, outa and outb leave at the top toward the main amplifier; a substrate
       ring and a tap column between the loads and the tails
     - single-input transimpedance at 10 MHz
     - 1,933 µm² (2,000 µm² budget)
   * - gm
     - The pair in one n-well tied to its tail, two rows of four groups of eight 18 µm
       fingers placed p n n p over n p p n, a dummy finger at each row end and dummy rows
       above and below; the tail (30 fingers of 10 µm) below it in its own well; drains
       on two symmetric metal2 tracks
     - differential transconductance
     - 2,275 µm² (3,000 µm² budget)
   * - lpf
     - Two mirrored halves. Each resistor is one generator cell of 100 straight res_high_po
       segments (0.35 µm by 100 µm) joined on metal1 at alternate ends, with a 3 x 3 array
       of 29.6 µm MIM units over it; the bypass switches sit beside the field at the taps
       that leave one and three segments in
     - pole frequency
     - 20,776 µm² (2 x 9,000 µm² budget)
   * - ma
     - Each pair as dummy A B B A dummy on one diffusion of 2-finger units; the four loads
       in one row between dummy resistors (r2p r1p r1n r2n); the tails as four rows of
       10/1 fingers with end dummies, facing in pairs across a shared nb bar over tap rows;
       the signal path across the top, inputs on the left edge and outputs on the right
     - differential gain at 10 MHz
     - 2,490 µm²
   * - buf
     - The sinks in two common-centroid rows of 10/0.5 fingers (p n n p over n p p n) with
       end dummies, their gates on one nbs bar between the rows; the followers, the pfet
       drain switches in one n-well and the pull-downs in a centre column, the n side
       mirrored from the p side; inputs on the bottom edge, outputs on the top
     - gain at 10 MHz into the next stage
     - 1,216 µm²
   * - bias
     - The four pfet mirrors on pc in one n-well as two rows of 10 µm fingers placed
       a b c d d c b a over the reverse, so they share one centroid; the nfet diodes with
       end dummies over tap rows; the replica and its copy side by side with vertical
       fingers as the TIA's inputs; the hold and copy resistors as four matched segments
       each in one field; lines leave on the edges toward the blocks they feed
     - unit current of each line (nb, nbs, nbt, pb)
     - 2,083 µm²

The area of each block is the figure of its own configuration in the CI run of 9a72538. The tails of the main amplifier (1,200 µm² of gate at l=1) and the pfet
mirror rows of the bias set those two blocks' size. The lpf is 15% over
its budget because the 3 x 3 MIM array (96.8 µm by 93.6 µm) and the resistor field
(83.7 µm by 105.3 µm) differ in shape, so the overlay covers about 98.5 µm by 105.5 µm a
half. The core (tia, gm and lpf) stays under its 0.025 mm² budget.

Top level
---------

layout/flume_rx.tcl reads the six blocks' GDS and the sequencer's GDS from the stock flow
(build/seq/seq.gds, a 46 µm square with its pins on its bottom edge) and places them as
cells. The transconductor, the TIA, the bias, the main amplifier and the buffers stand in
one row from left to right above a 16 µm channel, so that the signal runs from the input
pins on the left edge to the output pins on the right. The loop filter lies above the row
with its ports facing down across an 18 µm channel, and the sequencer stands beside it.

Every route is a straight segment drawn by the script. Tracks run on metal4 in the two
channels, risers on metal3 in the gaps between blocks, and short metal2 stubs enter the
blocks' ports. The bias lines from the bias block to the TIA cross the 8 µm gap between
them, and nbs, pb and pd run under the row. vdd runs on a 3.65 µm metal4 track under the
row with metal5 over it, and on a 3.9 µm metal4 track over the bias block and the
amplifier, joined in the gap beside the bias block. The TIA and the transconductor take
their vdd through metal3 plates with arrays of vias, and the amplifier through a metal4
plate with a row of vias onto its rail. vss is a metal2 plane under the channel's tracks,
joined by a row of vias to a metal1 strip along the substrate rings at the foot of every
block. A metal1 strap joins the bias block's ring to the filter's spine, and metal5 takes
vdd and vss to the sequencer's straps.

.. list-table:: Pins of the macro
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Centre (µm)
   * - ina
     - left
     - metal4
     - y = 5.00
   * - inb
     - left
     - metal4
     - y = 9.58
   * - vdd
     - left
     - metal4
     - y = 13.48, 3.65 wide
   * - vss
     - left
     - metal2
     - y = 8.20, 15.4 wide
   * - outp
     - right
     - metal4
     - y = 85.00
   * - outn
     - right
     - metal4
     - y = 86.50
   * - ibias
     - bottom
     - metal3
     - x = 122.84
   * - pd
     - bottom
     - metal3
     - x = 236.59
   * - clk
     - bottom
     - metal3
     - x = 237.51

ina and inb enter 4.58 µm apart, so that each run from its pin to the TIA's input is
86.9 µm long. The macro is 258 µm by 202 µm, 52,116 µm² by LVS in signoff/macro.toml,
against the architecture's budget of 0.035 mm². The blocks alone take 32,889 µm² with
the sequencer. The filter's 196 µm sets the width of everything above the row, and the
five smaller blocks in one row with their routing gaps take 252 µm, so the sequencer
fits beside the filter but the strip above the amplifier and the buffers stays empty.
A floorplan with the filter turned on its side and the smaller blocks in two columns
beside it, estimated from the blocks' outlines at about 46,600 µm², is not drawn. Meeting 0.035 mm² needs a
smaller filter or the MIM array over the active blocks.

.. image:: macro_layout.png
   :width: 90%

Four-channel array
------------------

The shared reference (layout/refshare.tcl) copies the array's ibias into one current a
channel. Its pfet diode and four outputs are ten two-finger units of 10/2 in one row with
a dummy finger at each end, placed a b c d e e d c b a with the diode in the middle, so the
five devices share one centroid. The nfet diode and its copy (16/8 each) share one
diffusion and its source strip, between two dummy devices of the same size with every
terminal on vss. A substrate ring, a substrate tap row over the nfet devices and an n-tap
row under the pfet row tie the block. ibias and the four copies leave on the bottom edge on
metal3, and vdd on the top edge. The block is 54 µm by 34.6 µm, 1,891 µm² by LVS in
signoff/refshare.toml.

.. list-table:: Copy currents of the extracted shared reference, each copy pin 0.325 V below vdd
   :header-rows: 1

   * - Corner
     - Smallest copy (µA)
     - Spread of the four copies (µA)
   * - tt
     - 19.51
     - 0.05 to 0.55
   * - ss_cold
     - 19.19
     - 0.06 to 0.63
   * - ff_hot
     - 19.69
     - 0.05 to 0.50

The smallest copy is the nominal circuit's, and the spread is the range over 30 mismatch
samples with fixed seeds, from ``signoff sim signoff/refshare.toml refshare_copies --corner
CORNER`` at commit f6c4a18. The configuration's rows judge tt alone.

The array (layout/flume_rx4.tcl, ``make array-layout``) places four copies of the drawn macro,
each turned a quarter turn counter-clockwise, in a row with 8 µm gaps, and the shared
reference between the second and third channels at the foot of the row. Each channel's
inputs run straight down to the array's bottom edge on metal4 and its outputs straight up
to the top edge. Its ibias, pd and clk leave its right side on metal3 into the gap and drop
on metal3 risers to ten metal2 tracks under the row (ibias, clk, pd1 to pd4, copy1 to
copy4). The copy tracks join the reference's copy pins to the channels' ibias risers, one
clk track feeds the four clk pins, and ibias, clk and pd1 to pd4 leave on the right edge.

vdd on metal5 and vss on metal3 run one over the other along the bottom, 40 µm wide, with
their pins on the left edge. Each channel takes vdd through a metal4 strap with a via4
array onto its metal4 rail, and vss through a metal2 pad on its vss plane and a metal3
strap. At 4.2 mA a channel (7.5 mW at tt), the sheet resistances of 29 and 47 mΩ/sq put
the far channel about 6 mV below the vdd pin and 11 mV above the vss pin.

.. list-table:: Pins of the array (K = 1 to 4, channel 1 on the left)
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Centre (µm)
   * - inaK
     - bottom
     - metal4
     - x = 201.01, 411.01, 683.02, 893.02
   * - inbK
     - bottom
     - metal4
     - x = 196.43, 406.43, 678.44, 888.44
   * - outpK
     - top
     - metal4
     - x = 121.01, 331.01, 603.02, 813.02
   * - outnK
     - top
     - metal4
     - x = 119.51, 329.51, 601.52, 811.52
   * - ibias
     - right
     - metal2
     - y = 43.0
   * - clk
     - right
     - metal2
     - y = 44.0
   * - pdK
     - right
     - metal2
     - y = 45.0, 46.0, 47.0, 48.0
   * - vdd
     - left
     - metal5
     - y = 21.0, 40 wide
   * - vss
     - left
     - metal3
     - y = 21.0, 40 wide

The array is 906.22 µm by 315.5 µm, 285,910 µm², of which the four macros take
208,464 µm². Its DRC in both decks is clean and its LVS matches netlist/flume_rx4.spice
with the flow's sequencer netlist, run with ``signoff run bench/array_layout.toml`` at
commit f6c4a18. That configuration has no rows yet, so the run ends with its spec step
failing on the missing rows.

.. image:: refshare_layout.png
   :width: 30%

.. image:: array_layout.png
   :width: 90%

Matching
--------

The schematic states each device as the layout draws it (units, fingers and segments),
so LVS compares one to one and the mismatch samples draw one value a drawn unit. Shorted
dummies are dropped by LVS. The input-row dummies of the TIA have their gates on vbcg and
stay in the netlist.

The MIM units are 29.6 µm, not the generator's 30 µm limit, so nine units give 15.97 pF
a side. Magic's extraction adds about 77 fF between the plates of each unit (metal4 over
metal3), which lowers the extracted filter pole by about 4% against the schematic.

.. image:: tia_layout.png
   :width: 20%

.. image:: gm_layout.png
   :width: 35%

.. image:: lpf_layout.png
   :width: 40%

.. image:: ma_layout.png
   :width: 20%

.. image:: buf_layout.png
   :width: 25%

.. image:: bias_layout.png
   :width: 20%
