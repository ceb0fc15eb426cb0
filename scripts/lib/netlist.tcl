# netlist.tcl -- netlist our xschem schematics (the one description of each block) for the benches and LVS.
namespace eval netlist {}

# netlist::spice cell ?lvs? -> path of build/net/<sim|lvs>.<pid>/<cell>.spice, the block as a .subckt
proc netlist::spice {cell {lvs 0}} {
    set root $::env::root
    env::kit
    set sch [file join $root xschem $cell.sch]
    if {![file exists $sch]} { env::die "schematic $sch not found" }
    # one folder per process (as bench::netlist): two callers at once must not write one netlist
    set out [env::build net [expr {$lvs ? "lvs" : "sim"}].[pid]]
    set rc [file join $root xschem xschemrc]
    set cmd [list xschem -n -s -q -x --rcfile $rc --tcl "set top_is_subckt 1; set lvs_netlist $lvs" -o $out $sch]
    set here [pwd]
    cd [file join $root xschem]
    set rcode [catch {exec {*}$cmd 2>@1} msg]
    cd $here
    set f [file join $out $cell.spice]
    if {$rcode || ![file exists $f]} { env::die "xschem could not netlist $cell: [string range $msg 0 300]" }
    if {[regexp -line {^.*(ERROR|error:).*$} $msg line]} { env::die "xschem netlisting $cell: $line" }
    return $f
}
