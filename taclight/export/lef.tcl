# =============================================================================
# taclight/export/lef.tcl
# Magic script: LEF abstract of a row cell from its GDS
# =============================================================================
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lef.tcl
# with CELL, GDS, LEF and PORTS ("NAME:class:use ...", in netlist order) set.

proc fail {message} {
    puts stderr "lef.tcl: error: $message"
    quit -noprompt
    exit 1
}

foreach key {CELL GDS LEF PORTS} {
    if {![info exists ::env($key)] || $::env($key) eq ""} { fail "$key is not set" }
}
set cell $::env(CELL)
if {![file readable $::env(GDS)]} { fail "cannot read $::env(GDS)" }

# -----------------------------------------------------------------------------
# Read the layout
# -----------------------------------------------------------------------------

gds readonly true
gds read $::env(GDS)
if {[lsearch [cellname list top] $cell] < 0 && [lsearch [cellname list allcells] $cell] < 0} {
    fail "$::env(GDS) holds no cell $cell"
}
load $cell
select top cell

# -----------------------------------------------------------------------------
# Ports in netlist order, with direction and use
# -----------------------------------------------------------------------------

set index 0
foreach entry $::env(PORTS) {
    lassign [split $entry :] name class use
    incr index
    if {[catch {port $name index $index} message] || [port $name index] != $index} {
        fail "no pin $name in $cell ($message)"
    }
    port $name class $class
    port $name use $use
}

# -----------------------------------------------------------------------------
# Abstract
# -----------------------------------------------------------------------------

property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y"
file mkdir [file dirname $::env(LEF)]
lef write $::env(LEF)
quit -noprompt
