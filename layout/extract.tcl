proc setting {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "the environment variable $name is not set"
    }
    return $default
}

proc subcircuit_line {path} {
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set words {}
    foreach line $lines {
        set found [regexp -all -inline {\S+} $line]
        if {[llength $words] > 0} {
            if {[string index $line 0] ne "+"} {
                return $words
            }
            lappend words {*}[regexp -all -inline {\S+} [string range $line 1 end]]
        } elseif {[string tolower [lindex $found 0]] eq ".subckt"} {
            set words $found
        }
    }
    if {[llength $words] == 0} {
        error "$path has no .subckt line"
    }
    return $words
}

proc schematic_ports {cell path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set words [subcircuit_line $path]
    if {[string tolower [lindex $words 1]] ne [string tolower $cell]} {
        error "the first subcircuit of $path is [lindex $words 1], not $cell"
    }
    return [lrange $words 2 end]
}

proc read_layout {gds cell} {
    if {![file isfile $gds]} {
        error "$gds is missing"
    }
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    if {[llength [cellname list children $cell]] > 0} {
        error "$cell of $gds holds subcells; extract reads the flat cell that python3 -m layout.flat writes"
    }
    select top cell
    expand
}

# Magic takes the GDS labels for ports and drives each labelled net from its
# label, so plain extresist writes those nets whole and lumps the others.
proc extract_rc {resistance tolerance} {
    extract do local
    extract do capacitance
    extract do coupling
    port makeall
    extract all
    if {![file isfile [cellname list self].ext]} {
        error "Magic wrote no extraction of [cellname list self]"
    }

    if {$tolerance ne "default"} {
        extresist tolerance $tolerance
    }
    switch -- $resistance {
        magic {extresist}
        all {extresist all}
    }

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist [expr {$resistance eq "none" ? "off" : "on"}]
    ext2spice -o magic.spice
}

# Magic lists every label as a port, so the header is written again with the
# schematic's ports in its order. Its trailing $ comments are dropped because
# netgen reads them as elements, except the FLOATING tags of a resistance run,
# which ortolan.parasitics reads as the weights of the rails' nodes.
proc write_netlist {cell ports resistance tolerance path} {
    if {![file isfile magic.spice]} {
        error "Magic wrote no netlist of $cell"
    }
    if {$resistance ne "none" && ![file isfile $cell.res.ext]} {
        error "Magic wrote no resistance network of $cell"
    }
    set found [lrange [subcircuit_line magic.spice] 2 end]
    foreach port $ports {
        if {[lsearch -exact $found $port] < 0} {
            error "the port $port of $cell is not a port of the extracted layout"
        }
    }

    set file [open magic.spice]
    set lines [split [read $file] "\n"]
    close $file
    set body {}
    set inside 0
    set header 0
    foreach line $lines {
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$keyword eq ".subckt"} {
            set inside 1
            set header 1
        } elseif {$header && [string index $line 0] eq "+"} {
            continue
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            set header 0
            if {$resistance eq "none" || ![regexp {\$ \*\*FLOATING\s*$} $line]} {
                regsub {\s+\$.*$} $line "" line
            }
            lappend body $line
        }
    }

    set file [open $path.part w]
    puts $file "* $cell, extracted flat by Magic, extresist $resistance, tolerance $tolerance"
    puts $file ".subckt $cell [join $ports]"
    puts $file [join $body "\n"]
    puts $file ".ends $cell"
    close $file
    file rename -force $path.part $path
}

crashbackups stop
drc off
set root [file dirname [file dirname [file normalize [info script]]]]

if {[catch {
    set cell [setting CELL]
    set gds [file normalize [setting GDS]]
    set out [file normalize [setting OUT]]
    set resistance [setting RESISTANCE magic]
    set tolerance [setting TOLERANCE default]
    if {$resistance ni {magic all none}} {
        error "RESISTANCE is magic, all or none, not $resistance"
    }
    if {[info exists ::env(PORTS)] && $::env(PORTS) ne ""} {
        set ports $::env(PORTS)
    } else {
        set ports [schematic_ports $cell [file normalize [setting SCHEMATIC $root/build/netlist/$cell.spice]]]
    }

    set folder $root/build/pex/$cell/$resistance
    file mkdir $folder
    cd $folder
    foreach old [glob -nocomplain *.ext magic.spice] {
        file delete $old
    }

    read_layout $gds $cell
    extract_rc $resistance $tolerance
    write_netlist $cell $ports $resistance $tolerance $out
} problem]} {
    puts stderr "extract: $problem"
    exit 1
}
puts "extract: wrote $out"
quit -noprompt
