yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
if {[info exists ::env(PDK)]} {
    set pdk $::env(PDK)
} else {
    set pdk sky130A
}
set liberty $pdk_root/$pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $liberty]} {
    error "liberty not found: $liberty"
}

file mkdir build/seq

read_liberty -lib $liberty
read_slang rtl/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten

# flops and latches onto kit cells
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
select -assert-none t:* t:sky130_fd_sc_hd__* %d
tee -o build/seq/seq_stat.txt stat -liberty $liberty
write_verilog -noattr build/seq/seq.v
