# Procs shared by the demo block's flow (usecases/block/flow.tcl) and the synthesized
# blocks' (usecases/synth/pnr.tcl).

# Routing tracks of Metal1..Metal5 from the kit tech LEF's pitches and offsets (not the
# ORFS platform's make_tracks.tcl, which swaps them: SG13G2 kit notes, section "Rule values").
proc tracks_from_tech_lef {} {
  set tech [ord::get_db_tech]
  foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
    set l [$tech findLayer $name]
    set pitch($name) [ord::dbu_to_microns [$l getPitch]]
    set off($name) [ord::dbu_to_microns [$l getOffset]]
    set dir($name) [$l getDirection]
  }
  foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
    if {$dir($name) eq "HORIZONTAL"} {
      make_tracks $name -y_pitch $pitch($name) -y_offset $off($name) -x_pitch $pitch(Metal2) -x_offset $off(Metal2)
    } else {
      make_tracks $name -x_pitch $pitch($name) -x_offset $off($name) -y_pitch $pitch(Metal1) -y_offset $off(Metal1)
    }
    puts "TRACKS $name $dir($name) pitch $pitch($name) offset $off($name)"
  }
}

# Block supply pins, after pdngen: VDD/VSS on the first Metal4 strap of each net, so that the
# GDS carries the supply labels the kit LVS needs (the straps pdngen keeps are outside the macros).
proc supply_pins_on_metal4 {block} {
  set m4 [[ord::get_db_tech] findLayer Metal4]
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
}
