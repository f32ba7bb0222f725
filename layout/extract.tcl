# ---------------------------------------------------------------------------
# extract.tcl    merged extraction of rx_sampler for simulation
# ---------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd [file join $root build layout]

# Flatten first, as signoff does, so that wiring between the generator's
# cells is extracted the same way.
load rx_sampler
flatten rx_sampler_flat
load rx_sampler_flat
select top cell

# ---------------------------------------------------------------------------
# Extraction: capacitance only, parallel fingers merged
# ---------------------------------------------------------------------------

extract no resistance
extract do capacitance
extract do coupling
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o rx_sampler_flat.spice

# ---------------------------------------------------------------------------
# Netlist in the schematic's terms
# ---------------------------------------------------------------------------

# The kit scales a device's mismatch by mult, not by m, so every merged
# device takes mult equal to its finger count.
set handle [open [file join $root spice rx_sampler.spice]]
set schematic [read $handle]
close $handle
if {![regexp -line {^\.subckt\s+rx_sampler\s+(.*)$} $schematic -> ports]} {
    error "spice/rx_sampler.spice has no .subckt rx_sampler line"
}

set handle [open rx_sampler_flat.spice]
set lines [split [read $handle] "\n"]
close $handle

set body [list]
set devices 0
foreach line $lines {
    if {[regexp {^\.(subckt|ends)} $line] || [string index $line 0] eq "*" || [string trim $line] eq ""} {
        continue
    }
    if {[string match X* $line]} {
        incr devices
        if {[regexp {\sM=(\d+)} $line -> count]} {
            append line " mult=$count"
        }
    }
    lappend body $line
}
if {$devices == 0} { error "Magic's netlist holds no device" }

set handle [open rx_sampler_ext.spice w]
puts $handle "* rx_sampler, extracted by layout/extract.tcl from build/layout/rx_sampler.mag"
puts $handle ".subckt rx_sampler $ports"
puts $handle [join $body "\n"]
puts $handle ".ends rx_sampler"
close $handle
puts "rx_sampler_ext.spice: $devices devices"
quit -noprompt
