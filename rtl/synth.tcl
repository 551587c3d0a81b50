# LOGIC_TOP picks the block; each sits on its own supply
set top $::env(LOGIC_TOP)
set supplies {cumlo_search vddl_sw cumlo_keep vddl}
if {![dict exists $supplies $top]} { error "LOGIC_TOP: $top is neither cumlo_search nor cumlo_keep" }
set supply [dict get $supplies $top]

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic/${top}_cells.spice

set dont_use {}
foreach cell {sg13g2_sighold sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1
              sg13g2_dlygate4sd3_1 sg13g2_sdfbbp_1 sg13g2_antennanp} {
  lappend dont_use -dont_use $cell
}

yosys read_verilog -sv rtl/$top.sv rtl/${top}_pins.sv
yosys hierarchy -check -top ${top}_pins
yosys synth -top ${top}_pins -flatten
yosys hierarchy -top ${top}_pins

yosys dfflibmap {*}$dont_use -liberty $liberty
yosys abc {*}$dont_use -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys rename -enumerate
yosys rename ${top}_pins $top
yosys tee -o build/logic/${top}_cells.stat stat -liberty $liberty

# cumlo_keep's clock is gated by en (R4-3): one kit AND of clk and en, and every flop's clock on its
# output and nothing else there, so that with en low no flop switches; not the kit's clock-gating cell,
# whose clock inverters toggle whatever the enable (R4-10)
proc selected {pattern} {
  set names {}
  foreach object [regexp -all -inline {\S+} [yosys tee -q -s result.string select -list {*}$pattern]] {
    lappend names [lindex [split $object /] end]
  }
  return [lsort $names]
}
if {$top eq "cumlo_keep"} {
  yosys cd $top
  set gate [selected {w:keep.gclk %x1:+[X] w:keep.gclk %d}]
  if {[llength $gate] != 1} { error "cumlo_keep: the gated clock keep.gclk has [llength $gate] drivers" }
  set type [selected [list t:sg13g2_and2_* n:[lindex $gate 0] %i]]
  set inputs [selected [list n:[lindex $gate 0] %x1:+\[A,B\] n:[lindex $gate 0] %d]]
  if {$type ne $gate || $inputs ne {clk en}} {
    error "cumlo_keep: the gated clock is not a kit AND of clk and en (cell $gate, inputs $inputs)"
  }
  set flops [selected {t:sg13g2_df*}]
  set loads [selected {w:keep.gclk %x1 w:keep.gclk %d}]
  set clocked [selected {w:keep.gclk %x1:+[CLK] t:sg13g2_df* %i}]
  if {[llength $flops] == 0 || $clocked ne $flops || [lsort [concat $flops $gate]] ne $loads} {
    error "cumlo_keep: [llength $clocked] of [llength $flops] flops on the gated clock, [llength $loads] cells on it"
  }
  yosys cd ..
}

# write_spice orders pins as the cell's module does: take the kit netlist's order, supplies included
set ports {}
set fh [open $kit/spice/sg13g2_stdcell.spice]
while {[gets $fh line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
    dict set ports $name [regexp -all -inline {\S+} $pins]
  }
}
close $fh

yosys cd $top
set blackboxes ""
dict for {type pins} $ports {
  set cells [regexp -all -inline {\S+} [yosys tee -q -s result.string select -list t:$type]]
  if {[llength $cells] == 0} continue
  if {[lrange $pins end-1 end] ne {VDD VSS}} { error "$type: supplies are not the last pins" }
  foreach cell $cells {
    set name [lindex [split $cell /] end]
    yosys connect -port $name VDD $supply
    yosys connect -port $name VSS vss
  }
  append blackboxes "(* blackbox *) module $type ([join $pins {, }]);\n"
  append blackboxes "  inout [join $pins {, }];\nendmodule\n"
}
yosys cd ..

set fh [open build/logic/${top}_pin_order.v w]
puts -nonewline $fh $blackboxes
close $fh
yosys read_verilog -lib build/logic/${top}_pin_order.v

yosys check -assert
# a top module would be written flat, without its .subckt line
yosys setattr -mod -unset top $top
yosys write_spice -pos $supply -neg vss $out
