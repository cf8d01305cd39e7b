# ---------------------------------------------------------------------------
# netlist.tcl    Device sizes of a leaf from its netlist
# ---------------------------------------------------------------------------

# Reads build/netlist/CELL.spice, as xschem writes it, into a dict keyed by the
# instance name without its X (MN1, RZ1, C1). Each entry holds the model, the
# nets in netlist order and the parameters in microns (w, l, ng, b).
proc read_leaf {cell} {
    set path [file join build netlist $cell.spice]
    if {![file exists $path]} {
        error "no netlist $path: run make netlist first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set inside 1; continue }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match x* $first]} continue

        set nets {}
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] [to_microns $value]
            } elseif {$model eq "" && [dict size $params] == 0} {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        dict set devices [string range [lindex $words 0] 1 end] \
            [dict create model $model nets $nets params $params]
    }
    if {[dict size $devices] == 0} {
        error "no devices read from $path"
    }
    return $devices
}

# 230u -> 230, 0.45u -> 0.45, 23 -> 23
proc to_microns {value} {
    if {[regexp {^([-+0-9.eE]+)u$} $value -> number]} { return $number }
    if {[regexp {^([-+0-9.eE]+)$} $value -> number]} { return $number }
    error "size '$value' is not in microns"
}

# One parameter of one device, which must be there
proc size_of {devices name key} {
    if {![dict exists $devices $name params $key]} {
        error "device $name has no $key in the netlist"
    }
    return [dict get $devices $name params $key]
}
