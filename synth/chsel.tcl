# ---------------------------------------------------------------------------
# chsel.tcl  channel controller to sg13g2 cells and SPICE
# ---------------------------------------------------------------------------
# Run from the project root: yosys -c synth/chsel.tcl

set pdk       $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty   $pdk/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice $pdk/spice/sg13g2_stdcell.spice
set work      build/synth
set netlist   build/spice/chsel.spice
set cell_list build/spice/chsel.cells

set subckt_ports {vddd vss clk rst_n en st sel0 sel1 on0 on1 on2 on3 inj0 inj1 inj2 inj3 ready}

file mkdir $work build/spice

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang rtl/chsel.sv
yosys synth -top chsel -flatten
yosys dfflibmap -liberty $liberty
yosys opt_clean

# Delay cells, hold cells and tri-state drivers are kept out of the logic.
yosys abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold \
    -dont_use sg13g2_ebufn* -dont_use sg13g2_einvn* -dont_use sg13g2_antennanp
yosys opt_clean -purge

yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge
yosys check -assert
yosys tee -o $work/chsel.stat stat -liberty $liberty

yosys write_verilog -noattr -noexpr $work/chsel.v

# ---------------------------------------------------------------------------
# Kit port order
# ---------------------------------------------------------------------------

# The kit SPICE fixes each cell's pin order, supplies included, so the
# blackboxes handed to write_spice are made from it, not from the Liberty.
array set cell_ports {}
set handle [open $kit_spice r]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set cell_ports($name) [regexp -all -inline {\S+} $ports]
    }
}
close $handle

set handle [open $work/chsel.v r]
set used [lsort -unique [regexp -all -inline -line {^\s*sg13g2_\w+} [read $handle]]]
set used [lmap cell $used {string trim $cell}]
close $handle

set handle [open $work/cells_blackbox.v w]
foreach cell $used {
    if {![info exists cell_ports($cell)]} {
        error "cell $cell is not in $kit_spice"
    }
    set ports $cell_ports($cell)
    puts $handle "(* blackbox *)"
    puts $handle "module $cell ([join $ports {, }]);"
    foreach port $ports {
        puts $handle "    inout $port;"
    }
    puts $handle "endmodule"
}
close $handle

yosys design -reset
yosys read_verilog -lib $work/cells_blackbox.v
yosys read_verilog $work/chsel.v
yosys hierarchy -top chsel
yosys splitnets -ports -format _
yosys setattr -mod -unset top chsel
yosys write_spice -nc_prefix nc_ $work/chsel.raw.spice

# ---------------------------------------------------------------------------
# SPICE netlist
# ---------------------------------------------------------------------------

proc net_name {token} {
    if {[string is integer -strict $token]} {
        return "n$token"
    }
    if {[regexp {^(sel|on|inj)_(\d)$} $token -> bus bit]} {
        return "$bus$bit"
    }
    return [string map {. _} $token]
}

set body {}
set handle [open $work/chsel.raw.spice r]
while {[gets $handle line] >= 0} {
    set tokens [regexp -all -inline {\S+} $line]
    if {[string match V* [lindex $tokens 0]]} {
        error "write_spice joined two nets: $line"
    }
    if {[llength $tokens] < 2 || ![string match X* [lindex $tokens 0]]} {
        continue
    }
    set cell  [lindex $tokens end]
    set nets  [lrange $tokens 1 end-1]
    set ports $cell_ports($cell)
    if {[llength $nets] != [llength $ports]} {
        error "instance [lindex $tokens 0] of $cell has [llength $nets] pins"
    }
    set pins {}
    foreach port $ports net $nets {
        switch -- $port {
            VDD     { lappend pins vddd }
            VSS     { lappend pins vss }
            default { lappend pins [net_name $net] }
        }
    }
    lappend body "[lindex $tokens 0] [join $pins] $cell"
}
close $handle

foreach line $body {
    if {[regexp {\mnc_\d+} $line]} {
        puts "warning: open pin in $line"
    }
}

set handle [open $netlist w]
puts $handle "* chsel, synthesised to sg13g2 standard cells by synth/chsel.tcl"
puts $handle ".subckt chsel $subckt_ports"
puts $handle [join $body "\n"]
puts $handle ".ends chsel"
close $handle

set handle [open $cell_list w]
puts $handle [join $used "\n"]
close $handle
