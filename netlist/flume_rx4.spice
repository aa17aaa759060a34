* four channels on one shared reference; each channel is the drawn macro, whose bias block turns
* its own copy into nb, pb and vbcg with its own diodes, replica and hold
.subckt flume_rx4 vdd vss ina1 inb1 outp1 outn1 pd1 ina2 inb2 outp2 outn2 pd2 ina3 inb3 outp3 outn3 pd3
+ ina4 inb4 outp4 outn4 pd4 ibias clk
xref vdd vss ibias copy1 copy2 copy3 copy4 refshare
xch1 vdd vss ina1 inb1 outp1 outn1 copy1 pd1 clk flume_rx
xch2 vdd vss ina2 inb2 outp2 outn2 copy2 pd2 clk flume_rx
xch3 vdd vss ina3 inb3 outp3 outn3 copy3 pd3 clk flume_rx
xch4 vdd vss ina4 inb4 outp4 outn4 copy4 pd4 clk flume_rx
.ends flume_rx4
