# the receiver's configuration with a lit offset row, for the datasheet's share of the eye amplitude
include = "signoff/flume_rx.toml"

[[spec]]
name = "offset_lit"
figure = "offset.offset_lit_mv"
max = 5
unit = "mV"
samples = 30
stretch = true
corners = ["tt", "ss_cold", "ss_hot", "ff_hot"]
about = "Differential output offset with 15 uA of average light"
