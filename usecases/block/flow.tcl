# Budrift demo block: plain OpenROAD Tcl flow (no ORFS scripts).
# Inputs from the environment:
#   BLK_TECH_LEF  kit tech LEF          BLK_LEF   our cells' LEF (site + macros)
#   BLK_VERILOG   structural netlist    BLK_TOP   its top module
#   BLK_LIBS      our tt Liberty files (space separated)
#   BLK_RCX_RULES OpenRCX rules         BLK_OUT   output directory
# Writes BLK_OUT/{block.def, block.odb, block_final.v, block.spef, drt.rpt,
# metrics.txt}; the routed wire length is the last "Total wire length" of
# detailed_route in the log.
source [file join [file dirname [info script]] flow_procs.tcl]
set tech_lef $::env(BLK_TECH_LEF)
set our_lef  $::env(BLK_LEF)
set out      $::env(BLK_OUT)
set top      $::env(BLK_TOP)
set t0 [clock milliseconds]
proc stamp {name} {
  global t0 times
  lappend times $name [expr {([clock milliseconds] - $t0) / 1000.0}]
}

read_lef $tech_lef
read_lef $our_lef
# our tt Liberty (row cells and SI slices), so every master has its timing model
foreach lib $::env(BLK_LIBS) { read_liberty $lib }
read_verilog $::env(BLK_VERILOG)
link_design $top

set db   [ord::get_db]
set tech [$db getTech]
set block [ord::get_db_block]
proc um {v} { return [expr {int(round($v * 1000))}] }

# ---- floorplan: our SITE, 5 rows ----------------------------------------------
# core origin on the Metal2 x grid (k*0.48) and Metal1 y grid (j*0.42), so
# every cell pin on its in-cell tracks stays on the block's tracks
set sw 0.48 ; set rh 5.04
# 270 sites hold the widest SI row (the PFD and si_bbpd side by side); 10 more at each end
# keep a column free of slices (macros) in every row, where the Metal4 supply straps join the
# rails; row 7 is the upper half of the two-row PFD (and row cells beside it)
set margin_sites 10
set nsites [expr {270 + 2 * $margin_sites}] ; set nrows 8
# core origin: x on the Metal2 grid (4 sites of margin to the die edge),
# y two Metal1 pitches up so the rails (0.145 over the row edge) stay in the
# die; initialize_floorplan snaps rows to whole row heights, so the rows are
# made here directly (R0 / MX alternating, rails shared)
set cx0 [expr {4 * 0.48}] ; set cy0 [expr {2 * 0.42}]
set cx1 [expr {$cx0 + $nsites * $sw}] ; set cy1 [expr {$cy0 + $nrows * $rh}]
set dx1 [expr {$cx1 + $cx0}] ; set dy1 [expr {$cy1 + $cy0}]
initialize_floorplan -site budrift_site -die_area "0 0 $dx1 $dy1" -core_area "$cx0 0 $cx1 [expr {$nrows * $rh}]"
foreach row [$block getRows] { odb::dbRow_destroy $row }
set site NULL
foreach lib [$db getLibs] {
  if {[$lib findSite budrift_site] ne "NULL"} { set site [$lib findSite budrift_site] }
}
proc row_orient {r} { return [expr {$r % 2 ? "MX" : "R0"}] }
for {set r 0} {$r < $nrows} {incr r} {
  odb::dbRow_create $block ROW_$r $site [um $cx0] [um [expr {$cy0 + $r * $rh}]] \
    [row_orient $r] HORIZONTAL $nsites [um $sw]
}
$block setCoreArea [odb::new_Rect [um $cx0] [um $cy0] [um $cx1] [um $cy1]]

# ---- tracks from the kit tech LEF pitches and offsets (not make_tracks.tcl) -
tracks_from_tech_lef

# ---- SI slices: one abutted row per bias domain, from the left core edge ----
# row -> slices left to right (u_pfd, two rows high, R0 on row 6 after si_bbpd: its VDD rail on the row 6/7 boundary);
# the first slice of each row carries the bias
# line(s) whose block pin comes in from the left die edge (see I/O pins)
set si_rows {
  1 {u_arb_bias u_arb_vi1 u_arb_vi0 u_arb_fan u_arb_g1 u_arb_vi2 u_arb_g2 u_arb_idle u_arb_iv2 u_arb_ivk}
  3 {u_bank_lo u_bank_hi u_en_vi u_ring0 u_ring1 u_ring2 u_ring3 u_ring4 u_clk_iv}
  4 {u_pd_bias u_pd_s1 u_pd_s2 u_pd_r1 u_pd_r2 u_pd_vick u_pd_viref u_pd_latch u_pd_ivup u_pd_ivdn}
  5 {u_tdc_vi u_tdc u_tdc_iv}
  6 {u_bbpd u_pfd}
}
set planned {}
set si_x0 [expr {$cx0 + $margin_sites * $sw}]
foreach {r insts} $si_rows {
  set x $si_x0
  foreach inst $insts {
    set w [ord::dbu_to_microns [[[$block findInst $inst] getMaster] getWidth]]
    place_macro -macro_name $inst -location "$x [expr {$cy0 + $r * $rh}]" -orientation [row_orient $r] -exact
    set x [expr {$x + $w}]
    lappend planned $inst
  }
  puts "SI ROW $r x $si_x0 .. $x (core to $cx1)"
  if {[um $x] > [um [expr {$cx1 - $margin_sites * $sw}]]} { error "SI row $r reaches into the strap column" }
}
# every slice of the netlist must be in the plan (the placer does not place blocks)
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "BLOCK" && [lsearch $planned [$inst getName]] < 0} {
    error "slice [$inst getName] is in no SI row of flow.tcl"
  }
}
cut_rows -halo_width_x 0 -halo_width_y 0

# ---- taps: every <= 20 um of row ----------------------------------------
tapcell -tapcell_master tap -distance 19.2 -halo_width_x 0 -halo_width_y 0

# ---- power: our Metal1 rails as followpins, Metal4 straps join the rows ----
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core
add_pdn_stripe -grid core -layer Metal1 -followpins -width 0.29
# one VDD/VSS pair in each end column (pdngen cuts straps at the slices)
set strap_pitch [expr {($nsites - $margin_sites) * $sw}]
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch $strap_pitch -offset 0.6 -spacing 1.2
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
supply_pins_on_metal4 $block

# ---- I/O pins ----------------------------------------------------------------
# Bias nets (LEF USE ANALOG pins of the slices: VBP, VBPC, IREF) are joined by
# abutment on their Metal3 lines, not by the router: they are made special so
# GRT/DRT leave them alone (LVS of the merged GDS checks each is one net).
# A block bias pin is a Metal3 rectangle from the left die edge onto the line of
# the row's first slice.
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] ne "BLOCK"} continue
  foreach it [$inst getITerms] {
    if {[[$it getMTerm] getSigType] eq "ANALOG" && [$it getNet] ne "NULL"} { [$it getNet] setSpecial }
  }
}
set m3 [$tech findLayer Metal3]
proc metal3_line_y {inst_name pin} {
  global block m3
  set inst [$block findInst $inst_name]
  set h [[$inst getMaster] getHeight]
  # the bbox, not getOrigin: for MX the origin is the flipped cell's top edge
  set oy [[$inst getBBox] yMin]
  foreach mp [[[$inst getMaster] findMTerm $pin] getMPins] {
    foreach b [$mp getGeometry] {
      if {[$b getTechLayer] ne $m3} continue
      set yc [expr {([$b yMin] + [$b yMax]) / 2}]
      if {[$inst getOrient] eq "MX"} { set yc [expr {$h - $yc}] }
      return [ord::dbu_to_microns [expr {$oy + $yc}]]
    }
  }
  error "$inst_name/$pin has no Metal3 line"
}
set pin_w [expr {$si_x0 + 0.48}]
foreach {bpin inst pin} {IBIAS u_arb_bias VBP IREF u_bank_lo IREF IBIAS_C u_pd_bias VBP IBIAS_CC u_pd_bias VBPC
                         IBIAS_T u_tdc_vi VBP IBIAS_B u_bbpd VBP} {
  set y [metal3_line_y $inst $pin]
  place_pin -pin_name $bpin -layer Metal3 -location "[expr {$pin_w / 2}] $y" -pin_size "$pin_w 0.2"
  puts "BIAS PIN $bpin on $inst/$pin y $y"
}
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude "left:*" -exclude "right:*"
stamp floorplan

# ---- placement of the row cells ---------------------------------------------
# The block has few movable cells (37, ~480 um2 in a 5613 um2 core between fixed slices):
# RePlAce's overflow stalls near 0.23 whatever the target density, and past its iteration
# limit it diverges (GPL-0305; seen at densities 0.3-0.7, which one depending on a cell's
# width). It stops here at overflow 0.3 instead (converged at densities 0.4-0.7, checked);
# detailed placement legalizes, and the router, DRC, LVS and STA judge the result as before.
global_placement -skip_io -density 0.5 -overflow 0.3
detailed_placement
# decap cells are instances of the netlist (the block's decoupling budget,
# placed by the placer above); the rest of the rows is filled with fill cells
filler_placement {fill_4 fill_2 fill_1}
check_placement -verbose
stamp placement

# ---- routing ------------------------------------------------------------------
set_routing_layers -signal Metal1-Metal4
global_route -verbose
stamp global_route
# two access points per pin: the router stops looking once a pin has two of the
# cheapest kind (on the tracks), which every logic pin of ours offers (the
# default asks for more and then also takes half-track points, which the
# router preferred on si_nor2_f2.B and si_nor3_f2.A although both have two on grid)
pin_access -verbose 1 -min_access_points 2
stamp pin_access
detailed_route -output_drc $out/drt.rpt -verbose 1 -min_access_points 2
stamp detailed_route

# ---- parasitics for OpenSTA (OpenRCX with the ORFS ihp-sg13g2 platform rules) --
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BLK_RCX_RULES)
write_spef $out/block.spef
stamp extraction

write_def $out/block.def
write_db  $out/block.odb
write_verilog $out/block_final.v

# ---- metrics ----------------------------------------------------------------
set f [open $out/metrics.txt w]
set n 0 ; set nm 0 ; set area 0.0 ; set logic_area 0.0
foreach inst [$block getInsts] {
  incr n
  set m [$inst getMaster]
  set a [expr {[ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
  set area [expr {$area + $a}]
  if {[$m getType] eq "BLOCK"} { incr nm }
  puts $f "inst [$inst getName] [$m getName] [$m getType] $a [$inst getPlacementStatus]"
}
puts $f "die_area [expr {$dx1 * $dy1}]"
puts $f "core_area [expr {($cx1 - $cx0) * ($cy1 - $cy0)}]"
puts $f "instances $n"
puts $f "macros $nm"
foreach {k v} $times { puts $f "time_$k $v" }
close $f
puts "FLOW DONE"
