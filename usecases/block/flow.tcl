# Budrift demo block: plain OpenROAD Tcl flow (no ORFS scripts).
# Inputs from the environment:
#   BLK_TECH_LEF  kit tech LEF          BLK_LEF   our cells' LEF (site + macros)
#   BLK_VERILOG   structural netlist    BLK_OUT   output directory
#   BLK_LIBS      our tt Liberty files (space separated)
# Writes BLK_OUT/{block.def, block.odb, drt.rpt, metrics.txt}; the routed wire
# length is the last "Total wire length" of detailed_route in the log.
set tech_lef $::env(BLK_TECH_LEF)
set our_lef  $::env(BLK_LEF)
set out      $::env(BLK_OUT)
set top      si_ring_block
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
proc site_w {} { return 0.48 }

# ---- floorplan: our SITE, 3 rows (CMOS / SI slices / CMOS) ----------------
# core origin on the Metal2 x grid (k*0.48) and Metal1 y grid (j*0.42), so
# every cell pin on its in-cell tracks stays on the block's tracks
set sw 0.48 ; set rh 5.04
set nsites 168 ; set nrows 3
# core origin: x on the Metal2 grid (4 sites of margin for the IBIAS pin),
# y two Metal1 pitches up so the rails (0.145 over the row edge) stay in the
# die; initialize_floorplan snaps rows to whole row heights, so the rows are
# made here directly (R0 / MX alternating, rails shared)
set cx0 [expr {4 * 0.48}] ; set cy0 [expr {2 * 0.42}]
set cx1 [expr {$cx0 + $nsites * $sw}] ; set cy1 [expr {$cy0 + $nrows * $rh}]
set dx1 [expr {$cx1 + $cx0}] ; set dy1 [expr {$cy1 + $cy0}]
initialize_floorplan -site budrift_site -die_area "0 0 $dx1 $dy1" -core_area "$cx0 0 $cx1 [expr {$nrows * $rh}]"
foreach row [$block getRows] { odb::dbRow_destroy $row }
set site [[[ord::get_db] findLib cells] findSite budrift_site]
for {set r 0} {$r < $nrows} {incr r} {
  odb::dbRow_create $block ROW_$r $site [um $cx0] [um [expr {$cy0 + $r * $rh}]] \
    [expr {$r % 2 ? "MX" : "R0"}] HORIZONTAL $nsites [um $sw]
}
$block setCoreArea [odb::new_Rect [um $cx0] [um $cy0] [um $cx1] [um $cy1]]

# ---- tracks from the kit tech LEF pitches and offsets (not make_tracks.tcl) -
proc lef_pitch {name} {
  set l [[ord::get_db_tech] findLayer $name]
  return [list [ord::dbu_to_microns [$l getPitch]] [ord::dbu_to_microns [$l getOffset]] [$l getDirection]]
}
lassign [lef_pitch Metal1] hp hoff _
lassign [lef_pitch Metal2] vp voff _
foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
  lassign [lef_pitch $name] p off dir
  if {$dir eq "HORIZONTAL"} {
    make_tracks $name -y_pitch $p -y_offset $off -x_pitch $vp -x_offset $voff
  } else {
    make_tracks $name -x_pitch $p -x_offset $off -y_pitch $hp -y_offset $hoff
  }
  puts "TRACKS $name $dir pitch $p offset $off"
}

# ---- SI slices: one row (row 1, flipped MX), abutted, exact ----------------
set row_y [expr {$cy0 + $rh}]
set x $cx0
foreach inst {u_bias u_vi u_s0 u_s1 u_s2 u_s3 u_s4 u_iv} {
  set w [ord::dbu_to_microns [[[$block findInst $inst] getMaster] getWidth]]
  place_macro -macro_name $inst -location "$x $row_y" -orientation MX -exact
  set x [expr {$x + $w}]
}
puts "SI ROW x $cx0 .. $x (core to $cx1)"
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
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 36.0 -offset 3.0 -spacing 1.2
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
# block supply pins: VDD/VSS on their Metal4 straps (so the GDS carries the
# supply labels the LVS needs); the straps that pdngen keeps are outside the
# macros
set m4 [$tech findLayer Metal4]
foreach nn {VDD VSS} {
  set net [$block findNet $nn]
  set box ""
  foreach sw [$net getSWires] {
    foreach b [$sw getWires] {
      if {![$b isVia] && [$b getTechLayer] eq $m4} { set box $b ; break }
    }
    if {$box ne ""} break
  }
  if {$box eq ""} { error "no Metal4 strap on $nn" }
  set bt [odb::dbBTerm_create $net $nn]
  $bt setIoType INOUT
  $bt setSigType [expr {$nn eq "VDD" ? "POWER" : "GROUND"}]
  set bp [odb::dbBPin_create $bt]
  odb::dbBox_create $bp $m4 [$box xMin] [$box yMin] [$box xMax] [$box yMax]
  $bp setPlacementStatus FIRM
  puts "SUPPLY PIN $nn Metal4 [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

# ---- I/O pins ----------------------------------------------------------------
# IBIAS: the VBP Metal3 line of the slices is joined by abutment, not by the
# router; the block pin is a Metal3 rectangle from the die edge onto the line
# of si_bias (the first slice), and the net is special so that GRT/DRT leave
# it alone (LVS of the merged GDS checks that it is one net).
set vbp_y [expr {$row_y + $rh - 3.36}]
set ibias_w [expr {$cx0 + 0.48}]
place_pin -pin_name IBIAS -layer Metal3 -location "[expr {$ibias_w / 2}] $vbp_y" -pin_size "$ibias_w 0.2"
[$block findNet IBIAS] setSpecial
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude "left:*" -exclude "right:*"
stamp floorplan

# ---- placement of the row cells ---------------------------------------------
global_placement -skip_io -density 0.5
detailed_placement
filler_placement {decap_8 decap_4 fill_2 fill_1}
check_placement -verbose
stamp placement

# ---- routing ------------------------------------------------------------------
set_routing_layers -signal Metal1-Metal4
global_route -verbose
stamp global_route
pin_access -verbose 1
stamp pin_access
detailed_route -output_drc $out/drt.rpt -verbose 1
stamp detailed_route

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
  puts $f "inst [$inst getName] [$m getName] [$m getType] $a"
}
puts $f "die_area [expr {$dx1 * $dy1}]"
puts $f "core_area [expr {($cx1 - $cx0) * ($cy1 - $cy0)}]"
puts $f "instances $n"
puts $f "macros $nm"
foreach {k v} $times { puts $f "time_$k $v" }
close $f
puts "FLOW DONE"
