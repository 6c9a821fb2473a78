# Datasheet writer
#
# Writes doc/datasheet.md from its template, doc/datasheet.in.md, the figures
# of one sign-off run (spec/values.csv) and signoff/pending. Template lines
# that start with @ become table rows or lists; every other line is copied.
#
#   @row NAME [KEY=VALUE] | parameter | conditions | source
#       minimum, typical (tt) and maximum of the row over the corners; with
#       KEY=VALUE, only the figures taken at that point of the row's sweep
#   @pending
#       every open item of signoff/pending, with its reason
#   @generated
#       a note that this script wrote the file, and from what
#
# usage: tclsh scripts/datasheet.tcl TEMPLATE VALUES_CSV PENDING OUTPUT

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval datasheet {
    variable corners {tt slow_cold fast_hot sf_cold fs_hot}
}

proc datasheet::Fail {message} {
    return -code error -level 2 -errorcode DATASHEET $message
}


# One CSV line, with quoted fields
proc datasheet::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach character [split $line ""] {
        if {$quoted} {
            if {$character eq "\""} {
                set quoted 0
            } else {
                append field $character
            }
        } elseif {$character eq "\""} {
            set quoted 1
        } elseif {$character eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $character
        }
    }
    if {$quoted} {
        Fail "unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# Figures of the run: a list of {row corner point value unit}
proc datasheet::read_values {path} {
    set lines [split [string trimright [::reading::text $path "values file"] "\n"] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        Fail "values file '$path' has no header 'row,where,value,unit,netlist'"
    }
    set figures {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            Fail "values file '$path' line $number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            Fail "values file '$path' line $number: '$value' is not a number"
        }
        # where: CORNER, CORNER KEY=VALUE ..., or CORNER, STATISTIC
        set where [lindex [split $where ","] 0]
        set corner [lindex $where 0]
        set point [lrange $where 1 end]
        lappend figures [list $row $corner $point $value $unit]
    }
    return $figures
}

proc datasheet::format_figure {value} {
    if {$value eq ""} {
        return "-"
    }
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format "%.${digits}f" $value]
}

# Minimum, typical and maximum of one row
# Typical is the tt figure, or the middle of tt's two figures where a
# statistic gives a low and a high bound.
proc datasheet::summary {figures row point} {
    variable corners
    set values {}
    set typical {}
    set seen {}
    set unit ""
    foreach figure $figures {
        lassign $figure name corner where value figureUnit
        if {$name ne $row} {
            continue
        }
        if {$point ne "" && $point ni $where} {
            continue
        }
        lappend values $value
        lappend seen $corner
        set unit $figureUnit
        if {$corner eq "tt"} {
            lappend typical $value
        }
    }
    if {[llength $values] == 0} {
        Fail "the run has no figure of row '$row'[expr {$point eq "" ? "" : " at $point"}]"
    }
    if {[llength $typical] == 0} {
        Fail "the run has no tt figure of row '$row'"
    }
    set typicalValue [expr {([tcl::mathfunc::min {*}$typical] + [tcl::mathfunc::max {*}$typical]) / 2.0}]
    # A row run at tt alone has no spread to show
    set missing {}
    foreach corner $corners {
        if {$corner ni $seen} {
            lappend missing $corner
        }
    }
    if {$missing eq [lrange $corners 1 end]} {
        return [list "" $typicalValue "" $unit "tt only"]
    }
    if {[llength $missing] > 0} {
        Fail "row '$row' has no figure at [join $missing {, }]"
    }
    return [list [tcl::mathfunc::min {*}$values] $typicalValue \
        [tcl::mathfunc::max {*}$values] $unit ""]
}

# Open items of signoff/pending
proc datasheet::pending_list {path} {
    set items {}
    foreach line [split [::reading::text $path "pending list"] "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            Fail "pending list '$path': cannot read '$line'"
        }
        lappend items "- `$key`: $reason"
    }
    if {[llength $items] == 0} {
        lappend items "- none"
    }
    return $items
}

proc datasheet::write {templatePath valuesPath pendingPath outputPath} {
    set figures [read_values $valuesPath]
    set output {}
    set number 0
    foreach line [split [::reading::text $templatePath "template"] "\n"] {
        incr number
        if {[regexp {^@row\s+(.*)$} $line -> rest]} {
            set parts [lmap part [split $rest "|"] {string trim $part}]
            if {[llength $parts] != 4} {
                Fail "template line $number: expected '@row NAME | parameter | conditions | source'"
            }
            lassign $parts head parameter conditions source
            set row [lindex $head 0]
            set point [lindex $head 1]
            lassign [summary $figures $row $point] minimum typical maximum unit note
            if {$note ne ""} {
                set conditions "$conditions; $note"
            }
            lappend output "| $parameter | $conditions | [format_figure $minimum] |\
                [format_figure $typical] | [format_figure $maximum] | $unit | $source |"
        } elseif {[regexp {^@generated\s*$} $line]} {
            lappend output "<!-- Written by scripts/datasheet.tcl (make datasheet) from\
                [file tail $templatePath] and $valuesPath. Edit the template, not\
                this file. -->"
        } elseif {[regexp {^@pending\s*$} $line]} {
            lappend output {*}[pending_list $pendingPath]
        } elseif {[string index $line 0] eq "@"} {
            Fail "template line $number: unknown directive '$line'"
        } else {
            lappend output $line
        }
    }
    set channel [open $outputPath w]
    puts -nonewline $channel [join $output "\n"]
    close $channel
}

proc datasheet::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh scripts/datasheet.tcl TEMPLATE VALUES_CSV PENDING OUTPUT"
        return 2
    }
    lassign $arguments template values pending output
    puts "datasheet: figures from $values"
    if {[catch {write $template $values $pending $output} message]} {
        puts stderr "datasheet: error, $message"
        return 1
    }
    puts "datasheet: wrote $output"
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [datasheet::main $::argv]
}
