# Shift register synthesis

# Read the environment
foreach name {LIB OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
}
set liberty $::env(LIB)
set output $::env(OUT)
set design_dir [file dirname [file normalize [info script]]]

# Count cells of the given selection
proc count_cells {selection} {
    set text [yosys tee -q -s result.string select -count {*}$selection]
    if {![regexp {(\d+) objects} $text -> count]} {
        error "cannot count cells in '$selection': $text"
    }
    return $count
}

# Read and elaborate
yosys read_verilog [file join $design_dir shift.v]
yosys synth -top shift

# Map flip-flops
yosys dfflibmap -liberty $liberty
set storage [count_cells {t:$_*DFF* t:$_DLATCH* t:$_SR_*}]
if {$storage > 0} {
    error "$storage storage cells left unmapped, the library has no matching flip-flop"
}
set flops [count_cells {t:* t:$* %d}]
if {$flops != 4} {
    error "expected 4 flip-flops, found $flops"
}

# Map remaining logic
set logic [count_cells {t:$*}]
if {$logic > 0} {
    yosys log "Mapping $logic logic cells with abc"
    yosys abc -liberty $liberty
}

# Check the mapped netlist
yosys splitnets
yosys opt_clean -purge
set unmapped [count_cells {t:$*}]
if {$unmapped > 0} {
    yosys select -list t:\$*
    error "$unmapped cells left unmapped after abc"
}
yosys stat -liberty $liberty

# Write the netlist
file mkdir $output
yosys write_verilog -noattr -noexpr -nodec [file join $output shift.v]
