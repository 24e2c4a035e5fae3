# Tables of make crossings: one line per crossing of the dc, startup and startup_long figures with the rows it
# missed, and the drift of the current trimmed at 27 C, from the signoff sim folders under DIR.
# usage: tclsh tools/crossings.tcl DIR CORNER ...

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Figures printed as "name = number" in one run folder's log; a garbled value fails
proc log_figures {dir} {
    set figures {}
    foreach name {run.log command.log} {
        set path [file join $dir $name]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> figure value]} {
                if {![is_number $value]} {
                    fail "$path: $figure = $value is no number"
                }
                dict set figures $figure $value
            }
        }
        return $figures
    }
    fail "$dir holds no run.log or command.log"
}

# Rows of a sim's table.md that were missed or not measured
proc broken_rows {dir} {
    set path [file join $dir spec table.md]
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[llength $cells] < 9 || [lindex $cells 1] eq "Row" || [string match -* [lindex $cells 1]]} {
            continue
        }
        set status [lindex $cells 8]
        if {[string match "missed*" $status] || [string match "not measured*" $status]} {
            lappend rows "[lindex $cells 1] ([string trim "[lindex $cells 3] [lindex $cells 4]"] at [lindex $cells 5], [lindex $cells 2])"
        }
    }
    return $rows
}

proc value {figures name {format %.4g}} {
    if {![dict exists $figures $name]} {
        return none
    }
    format $format [dict get $figures $name]
}

# The dip whose return was slowest in a startup_long log
proc slowest_dip {figures} {
    set worst none
    set time -1
    dict for {name value} $figures {
        if {[regexp {^(dip_\w+)_t90_us$} $name -> dip] && $value > $time} {
            set worst $dip
            set time $value
        }
    }
    return $worst
}

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tools/crossings.tcl DIR CORNER ..."
    exit 2
}
set dir [lindex $argv 0]
set corners [lrange $argv 1 end]

# CROSSINGS
puts ".. list-table:: Crossings"
puts "   :header-rows: 1"
puts ""
foreach heading {crossing code "I_OUT min, max (nA)" S_max "I_VDD (uA)" "t90 (us), 1.2 / 1.8 V"
        "zero ratio, 1.2 / 1.8 V" "held ratio, 1.2 / 1.8 V" "slowest return (us), 1.2 / 1.8 V"
        "long zero ratio, 1.2 / 1.8 V" "rows missed"} {
    puts "   [expr {$heading eq "crossing" ? "* -" : "  -"}] $heading"
}
foreach corner $corners {
    set base [file join $dir $corner spec]
    set dc [log_figures [file join $base dc $corner]]
    set cells [list $corner [value $dc trim_code %.0f] \
        "[value $dc i_out_min_na %.2f], [value $dc i_out_max_na %.2f]" [value $dc s_max %.4f] [value $dc i_vdd_ua %.4f]]
    foreach {bench names} {startup {t90_us zero_ratio_min} startup_long {held_ratio t90_us zero_ratio_min}} {
        set by_vdd {}
        foreach vdd {1.2 1.8} {
            dict set by_vdd $vdd [log_figures [file join $base $bench ${corner}_vdd_$vdd]]
        }
        foreach name $names {
            set pair [lmap vdd {1.2 1.8} {value [dict get $by_vdd $vdd] $name}]
            if {$bench eq "startup_long" && $name eq "t90_us"} {
                set pair [lmap vdd {1.2 1.8} {
                    string cat [value [dict get $by_vdd $vdd] $name %.1f] " ([slowest_dip [dict get $by_vdd $vdd]])"
                }]
            }
            lappend cells [join $pair " / "]
        }
    }
    set broken [broken_rows [file join $dir $corner]]
    lappend cells [expr {[llength $broken] == 0 ? "none" : [join $broken "; "]}]
    set first 1
    foreach cell $cells {
        puts "   [expr {$first ? "* -" : "  -"}] $cell"
        set first 0
    }
}

# DRIFT
# The tempco bench calibrates at 27 C and holds that code from -40 to 125 C.
set drift [file join $dir drift spec tempco]
if {[file isdirectory $drift]} {
    puts ""
    puts ".. list-table:: Drift of isnk0 at the code trimmed at 27 C, 1.5 V"
    puts "   :header-rows: 1"
    puts ""
    foreach heading {corner "-40 C (nA)" "125 C (nA)" "box tempco (ppm/C)"} {
        puts "   [expr {$heading eq "corner" ? "* -" : "  -"}] $heading"
    }
    foreach folder [lsort [glob -nocomplain -type d -directory $drift *]] {
        set figures [log_figures $folder]
        set first 1
        foreach cell [list [file tail $folder] [value $figures i_cold_na %.2f] [value $figures i_hot_na %.2f] \
                [value $figures ppm_per_c %.0f]] {
            puts "   [expr {$first ? "* -" : "  -"}] $cell"
            set first 0
        }
    }
}
