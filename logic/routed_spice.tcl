yosys -import

lassign $argv netlist kit_spice kit_verilog output

# PINS OF THE BLOCK
# Buses are written MSB first under plain names (TRIM_I6 ... TRIM_I0), and the supplies come last.
set inputs {STROBE RESET_N TEST CAL GAIN1 GAIN0 COMP_I COMP_Q}
set outputs {CODE1 CODE0}
set buses {TRIM_I TRIM_Q}
set supplies {VPWR VDD VPB VDD VGND VSS VNB VSS}

# KIT CELLS IN THEIR SPICE PIN ORDER
# write_spice lists an instance's nets in the order of its cell's ports, so every kit cell is read as a
# blackbox whose ports follow its .subckt line. The directions come from the kit's Verilog.
set handle [open $kit_spice]
set text [string map {"\n+" " "} [read $handle]]
close $handle
set cells [dict create]
foreach line [split $text "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set cells $cell [regexp -all -inline {\S+} $pins]
    }
}

set handle [open $kit_verilog]
set driven [dict create]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^\s*module\s+(\w+)} $line -> cell]} {
        dict set driven $cell {}
    } elseif {[regexp {^\s*output\s+(\w+)} $line -> pin]} {
        dict lappend driven $cell $pin
    }
}
close $handle
if {[dict size $cells] == 0 || [dict size $driven] == 0} {
    error "no kit cells read from $kit_spice and $kit_verilog"
}

set blackboxes $output.cells.v
set handle [open $blackboxes w]
dict for {cell pins} $cells {
    if {![dict exists $driven $cell]} {
        error "$cell is in $kit_spice but not in $kit_verilog"
    }
    puts $handle "(* blackbox *)\nmodule $cell ([join $pins {, }]);"
    foreach pin $pins {
        puts $handle "    [expr {$pin in [dict get $driven $cell] ? "output" : "input"}] $pin;"
    }
    puts $handle "endmodule"
}
close $handle

# ROUTED NETLIST
read_verilog -lib $blackboxes
file delete $blackboxes
read_verilog $netlist
hierarchy -check
yosys cd gain_sequencer

# SUPPLIES
# The flow's Verilog leaves the supply pins out, so every instance gets them here.
add -wire VDD 1
add -wire VSS 1
set instances 0
dict for {cell pins} $cells {
    foreach path [split [tee -q -s result.string select -list t:$cell] "\n"] {
        if {$path eq ""} continue
        set instance [string range $path [string length gain_sequencer/] end]
        foreach pin $pins {
            if {[dict exists $supplies $pin]} {
                connect -port $instance $pin [dict get $supplies $pin]
            }
        }
        incr instances
    }
}
if {$instances == 0} {
    error "no kit cell in $netlist"
}

# PORT ORDER
# The flow writes its ports in alphabetical order. They are all taken off and put back one at a time,
# because a port that is put back goes to the end of the list.
splitnets -ports
delete -port w:*
foreach port $inputs {
    expose -input w:$port
}
foreach port $outputs {
    expose w:$port
}
foreach bus $buses {
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        renames "$bus\[$bit\]" $bus$bit
        expose w:$bus$bit
    }
}
foreach supply {VDD VSS} {
    expose -input w:$supply
}
yosys cd

write_spice -neg VSS -pos VDD -nc_prefix unconnected_ $output
