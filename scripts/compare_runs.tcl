# Schematic against extracted table
#
# Reads the spec tables that two sign-off runs leave (build/signoff/NAME/spec/
# table.md) and prints one Markdown table with each row's worst figure from
# both. Rows must agree in order and wording; anything else is an error.
#
# usage: tclsh scripts/compare_runs.tcl SCHEMATIC_TABLE EXTRACTED_TABLE

package require Tcl 8.6

proc read_table {path} {
    if {![file exists $path]} {
        error "table '$path' does not exist"
    }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "table '$path' has no spec table header"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {$line eq ""} continue
        set cells [lrange [split $line "|"] 1 end-1]
        if {[llength $cells] != 8} {
            error "table '$path': cannot read line '$line'"
        }
        lappend rows [lmap cell $cells {string trim $cell}]
    }
    if {[llength $rows] == 0} {
        error "table '$path' has no rows"
    }
    return $rows
}

proc compare {schematicPath extractedPath} {
    set schematic [read_table $schematicPath]
    set extracted [read_table $extractedPath]
    if {[llength $schematic] != [llength $extracted]} {
        error "the two runs have [llength $schematic] and [llength $extracted] rows"
    }
    puts "| Row | Limit | Unit | Schematic worst | Where | Extracted worst | Where | Extracted status |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach left $schematic right $extracted {
        lassign $left row limit worst unit where
        lassign $right otherRow otherLimit otherWorst otherUnit otherWhere - - status
        if {$row ne $otherRow || $limit ne $otherLimit} {
            error "row '$row' of the schematic run meets '$otherRow' in the extracted run"
        }
        foreach name {worst otherWorst} {
            if {[set $name] eq ""} {set $name "not measured"}
        }
        puts "| $row | $limit | $unit | $worst | $where | $otherWorst | $otherWhere | $status |"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/compare_runs.tcl SCHEMATIC_TABLE EXTRACTED_TABLE"
        exit 2
    }
    if {[catch {compare {*}$argv} message]} {
        puts stderr "compare_runs: error, $message"
        exit 1
    }
}
