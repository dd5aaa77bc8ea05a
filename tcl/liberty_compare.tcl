# Liberty listing and rewrite

proc fail {message} {
    puts "Error: $message"
    exit 1
}

# Check the environment
foreach name {LIB LISTING WRITTEN} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set liberty $::env(LIB)
if {![file readable $liberty]} {
    fail "cannot read $liberty"
}

# Read the library
if {[catch {read_liberty $liberty} message]} {
    fail "read_liberty failed: $message"
}
set libraries [get_libs *]
if {[llength $libraries] != 1} {
    fail "expected one library from $liberty, found [llength $libraries]"
}
set library [get_name [lindex $libraries 0]]
set cells [get_lib_cells -quiet $library/*]
if {[llength $cells] == 0} {
    fail "library $library has no cells"
}
puts "library $library: [llength $cells] cells"

# List every cell
# The listing names the file it was read from, which is replaced so both copies compare.
sta::redirect_string_begin
foreach cell $cells {
    report_lib_cell [get_full_name $cell]
}
set listing [sta::redirect_string_end]
set listed [regexp -all -line {^Cell } $listing]
if {$listed != [llength $cells]} {
    fail "report_lib_cell listed $listed of [llength $cells] cells"
}
set stream [open $::env(LISTING) w]
puts -nonewline $stream [string map [list $liberty LIBERTY_FILE] $listing]
close $stream

# Write the library back out
file delete -force $::env(WRITTEN)
if {[catch {sta::write_liberty $library $::env(WRITTEN)} message]} {
    fail "write_liberty failed: $message"
}
if {![file exists $::env(WRITTEN)] || [file size $::env(WRITTEN)] == 0} {
    fail "write_liberty wrote nothing to $::env(WRITTEN)"
}
puts "wrote $::env(WRITTEN)"
