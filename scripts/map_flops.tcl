# Flop mapping onto a written Liberty

if {$argc < 6} {
    error "usage: yosys -c scripts/map_flops.tcl -- RTL TOP FLOP_LIBERTY NETLIST STATS COMB_LIBERTY..."
}
lassign $argv rtl top flop_liberty netlist stats
set comb_liberties [lrange $argv 5 end]

# Keep abc off the SCL cache
# abc otherwise merges the libraries into a cache folder that every Yosys run of this user shares.
# It is turned off so that a run reads exactly the files it is given.
yosys libcache -scl -disable

# Synthesise to generic cells
yosys log "map_flops: synthesising $top from $rtl"
yosys read_verilog $rtl
yosys synth -top $top

# Map flops onto the written cell
yosys log "map_flops: mapping flops with $flop_liberty"
yosys dfflibmap -liberty $flop_liberty

# Map logic onto the kit cells
# abc reads the first library on its own and refuses one that holds only buffers and inverters, so
# the kit's SIMPLE library must be given before INVBUF.
yosys log "map_flops: mapping logic with [llength $comb_liberties] kit libraries"
set abc_options {}
foreach liberty $comb_liberties {
    lappend abc_options -liberty $liberty
}
yosys abc {*}$abc_options
yosys opt_clean

# Report and write the netlist
yosys stat
yosys tee -q -o $stats stat -json
yosys write_verilog -noattr $netlist
yosys log "map_flops: wrote $netlist"
