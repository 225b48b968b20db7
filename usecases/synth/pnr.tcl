# Synthesized block, placed and routed on one library (ours or the kit's):
# the same plain OpenROAD Tcl flow for both, only the library inputs differ.
# Environment:
#   SYN_TECH_LEF kit tech LEF        SYN_LEFS   the library's LEF files (space separated)
#   SYN_LIB      the library's tt Liberty     SYN_VERILOG / SYN_TOP  Yosys netlist, top
#   SYN_SITE     row site              SYN_UTIL   utilisation of the core (0..1)
#   SYN_RAIL_W   Metal1 rail width     SYN_TAP    tap cell master ("" = none)
#   SYN_FILL     filler masters (space separated, widest first)
#   SYN_SDC      timing constraints    SYN_RCX_RULES  OpenRCX rules   SYN_OUT  output dir
# Writes SYN_OUT/{block.def, block.spef, drt.rpt, metrics.txt}.
source [file join [file dirname [info script]] .. block flow_procs.tcl]
set out $::env(SYN_OUT)
set top $::env(SYN_TOP)
read_lef $::env(SYN_TECH_LEF)
foreach lef $::env(SYN_LEFS) { read_lef $lef }
read_liberty $::env(SYN_LIB)
read_verilog $::env(SYN_VERILOG)
link_design $top

set db [ord::get_db]
set block [ord::get_db_block]
proc um {v} { return [expr {int(round($v * 1000))}] }
proc dbu2um {v} { return [ord::dbu_to_microns $v] }

# ---- floorplan: core = cell area / utilisation, near square, whole rows/sites --
set site NULL
foreach lib [$db getLibs] {
  if {[$lib findSite $::env(SYN_SITE)] ne "NULL"} { set site [$lib findSite $::env(SYN_SITE)] }
}
if {$site eq "NULL"} { error "no site $::env(SYN_SITE) in the LEFs" }
set sw [dbu2um [$site getWidth]] ; set rh [dbu2um [$site getHeight]]
set cell_area 0.0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set cell_area [expr {$cell_area + [dbu2um [$m getWidth]] * [dbu2um [$m getHeight]]}]
}
set core_area [expr {$cell_area / $::env(SYN_UTIL)}]
set nrows [expr {max(2, int(round(sqrt($core_area) / $rh)))}]
set nsites [expr {int(ceil($core_area / ($nrows * $rh) / $sw))}]
# core origin on the Metal2 x grid and the Metal1 y grid (as usecases/block), so
# the cells' pins stay on the block's tracks; rows R0 / MX alternating
set cx0 [expr {4 * 0.48}] ; set cy0 [expr {2 * 0.42}]
set cx1 [expr {$cx0 + $nsites * $sw}] ; set cy1 [expr {$cy0 + $nrows * $rh}]
set dx1 [expr {$cx1 + $cx0}] ; set dy1 [expr {$cy1 + $cy0}]
initialize_floorplan -site $::env(SYN_SITE) -die_area "0 0 $dx1 $dy1" -core_area "$cx0 $cy0 $cx1 $cy1"
foreach row [$block getRows] { odb::dbRow_destroy $row }
for {set r 0} {$r < $nrows} {incr r} {
  odb::dbRow_create $block ROW_$r $site [um $cx0] [um [expr {$cy0 + $r * $rh}]] \
    [expr {$r % 2 ? "MX" : "R0"}] HORIZONTAL $nsites [um $sw]
}
$block setCoreArea [odb::new_Rect [um $cx0] [um $cy0] [um $cx1] [um $cy1]]

# ---- tracks from the tech LEF pitches ----------------------------------------
tracks_from_tech_lef
if {$::env(SYN_TAP) ne ""} {
  tapcell -tapcell_master $::env(SYN_TAP) -distance 19.2 -halo_width_x 0 -halo_width_y 0
}

# ---- power: Metal1 rails as followpins, two Metal4 VDD/VSS strap pairs ------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core
add_pdn_stripe -grid core -layer Metal1 -followpins -width $::env(SYN_RAIL_W)
set core_w [expr {$cx1 - $cx0}]
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -spacing 1.2 -offset 1.2 \
  -pitch [expr {max(4.8, $core_w - 6.0)}]
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen
supply_pins_on_metal4 $block
place_pins -hor_layers Metal3 -ver_layers Metal2

# ---- placement and routing ----------------------------------------------------
global_placement -skip_io -density [expr {min(0.95, $::env(SYN_UTIL) + 0.05)}]
detailed_placement
filler_placement $::env(SYN_FILL)
check_placement -verbose
set_routing_layers -signal Metal1-Metal4
global_route
pin_access -min_access_points 2
detailed_route -output_drc $out/drt.rpt -verbose 1 -min_access_points 2

# ---- parasitics and timing at tt -------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SYN_RCX_RULES)
write_spef $out/block.spef
write_def $out/block.def
read_spef $out/block.spef
read_sdc $::env(SYN_SDC)
report_worst_slack -max -digits 4
report_checks -path_delay max -digits 4

set f [open $out/metrics.txt w]
set logic 0.0 ; set n 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  puts $f "inst [$inst getName] [$m getName] [expr {[dbu2um [$m getWidth]] * [dbu2um [$m getHeight]]}]"
}
puts $f "cell_area $cell_area"
puts $f "core_area [expr {($cx1 - $cx0) * ($cy1 - $cy0)}]"
puts $f "die_area [expr {$dx1 * $dy1}]"
puts $f "rows $nrows"
puts $f "sites $nsites"
close $f
puts "FLOW DONE"
