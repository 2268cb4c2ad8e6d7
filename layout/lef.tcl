# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/lef.tcl GDS CELL PINS LEF < /dev/null

# Pins are the drawn metal within this distance of the macro's edge. 1 um keeps a
# minimum-width met3 pin (0.3 um) above met3's minimum area.
set setback 1um

set magic_class {input input output output inout bidirectional}
set uses {signal analog power ground}

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

proc read_pins {path} {
    global magic_class uses
    if {![file readable $path]} {
        fail "no pin table $path"
    }
    set pins {}
    set handle [open $path]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 3} {
            fail "$path:$number: expected name, direction and use, got '$line'"
        }
        lassign $line name direction use
        if {![dict exists $magic_class $direction]} {
            fail "$path:$number: direction '$direction' is not one of: [dict keys $magic_class]"
        }
        if {$use ni $uses} {
            fail "$path:$number: use '$use' is not one of: $uses"
        }
        if {[dict exists $pins $name]} {
            fail "$path:$number: pin $name is listed twice"
        }
        dict set pins $name [list $direction $use]
    }
    close $handle
    if {[dict size $pins] == 0} {
        fail "$path lists no pins"
    }
    return $pins
}

# Port labels of the loaded cell, by name
proc drawn_ports {} {
    set names {}
    for {set index 0} {$index <= [port last]} {incr index} {
        set name [port $index name]
        if {$name ne "" && $name ni $names} {
            lappend names $name
        }
    }
    return $names
}

proc write_lef {gds cell pins lef} {
    global setback magic_class

    if {![file readable $gds]} {
        fail "no layout $gds"
    }
    set pins [read_pins $pins]
    file delete -force $lef
    drc off
    gds read $gds
    if {[cellname list exists $cell] ne $cell} {
        fail "$gds holds no cell $cell"
    }
    load $cell

    # Drawn ports against the pin table
    # The port command needs a box, wherever it is.
    box 0 0 0 0
    set drawn [drawn_ports]
    set missing {}
    foreach name [dict keys $pins] {
        if {$name ni $drawn} {
            lappend missing $name
        }
    }
    set extra {}
    foreach name $drawn {
        if {![dict exists $pins $name]} {
            lappend extra $name
        }
    }
    if {[llength $missing] > 0} {
        fail "$cell has no port label for: $missing"
    }
    if {[llength $extra] > 0} {
        fail "$cell has port labels that the pin table lacks: $extra"
    }

    # Direction and use
    dict for {name property} $pins {
        lassign $property direction use
        port $name class [dict get $magic_class $direction]
        port $name use $use
        if {[port $name class] ne [dict get $magic_class $direction] || [port $name use] ne $use} {
            fail "$name kept class [port $name class] and use [port $name use]"
        }
    }

    # Obstruction over the interior
    # Painting an obstruction type over metal replaces the metal, but Magic flattens
    # a cell for LEF by painting its own shapes first and its subcells' after. A flat
    # copy of the drawn cell therefore goes in as a subcell, so that the drawn metal
    # lies on top of the obstruction with its nets and antenna areas whole. The band
    # within the setback is written as drawn, which leaves each pin its clearance.
    flatten -nolabels ${cell}_drawn_flat
    load $cell
    select top cell
    # A drawn boundary (235/4) is the LEF's outline. Magic keeps it in internal
    # units, which box values takes only with the suffix i.
    if {![catch {property FIXED_BBOX} boundary] && [llength $boundary] == 4} {
        box values {*}[lmap value $boundary {string cat $value i}]
    }
    box shrink c $setback
    # The kit's tech file locks the obstruction types against painting.
    foreach type {obsm1 obsm2 obsm3 obsm4} {
        tech unlocked $type
    }
    paint obsm1,obsm2,obsm3,obsm4
    getcell ${cell}_drawn_flat child 0 0 parent 0 0
    select clear

    # Wells stay out of the LEF. A chip's router has no use for them, and vtun's
    # well at the edge would join its pin.
    lef write $lef -hide $setback -nomaster
    if {![file exists $lef] || [file size $lef] == 0} {
        fail "Magic wrote no $lef"
    }
}

set arguments [lrange $argv [expr {[lsearch -exact $argv [info script]] + 1}] end]
if {[llength $arguments] != 4} {
    fail "usage: magic ... layout/lef.tcl GDS CELL PINS LEF"
}
if {[catch {write_lef {*}$arguments} message]} {
    fail $message
}
exit 0
