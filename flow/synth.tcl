# Yosys (yosys -c flow/synth.tcl): RTL -> hd + hamsff netlist.
# env: BLOCK_RTL, HAMSFF_LIB (list of files), HD_LIB, BLOCK_NETLIST,
#      HAMSFF_DONT_USE (hamsff cells dfflibmap must not pick: the other topologies; the
#      recipe of docs/integration.md for mapping registers onto one topology)
yosys -import
set hd $::env(HD_LIB)
set hl $::env(HAMSFF_LIB)
read_liberty -lib $hd
foreach l $hl { read_liberty -lib $l }
read_verilog $::env(BLOCK_RTL)
synth -top hamsff_block -flatten
# flip-flops: only the hamsff library offers them to dfflibmap
set dont_use [expr {[info exists ::env(HAMSFF_DONT_USE)] ? $::env(HAMSFF_DONT_USE) : {}}]
dfflibmap {*}[concat {*}[lmap l $hl {list -liberty $l}]] {*}[concat {*}[lmap c $dont_use {list -dont_use $c}]]
opt -purge
abc -liberty $hd -dont_use *lpflow* -dont_use *probe* -dont_use sky130_fd_sc_hd__dfxtp* -dont_use *dfbbp* -dont_use *dfrtp* -dont_use *dfstp*
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert
tee -o $::env(BLOCK_NETLIST).stat stat -liberty $hd {*}[concat {*}[lmap l $hl {list -liberty $l}]]
write_verilog -noattr -noexpr -nohex -nodec $::env(BLOCK_NETLIST)
