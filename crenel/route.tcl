# Routing test of the ring cells' core-side pins; run by `crenel route-test` in its run folder
source setup.tcl

# Libraries and netlist
foreach lef $lefs {
  read_lef $lef
}
read_verilog design.v
link_design route_test
set block [ord::get_db_block]

# Floorplan and tracks
initialize_floorplan -die_area [list 0 0 $die $die] -core_area $core -site CoreSite
source $tracks

# Pad ring: the platform's pad.tcl steps, with each row's cells abutted at a fixed offset
make_fake_io_site -name IOLibSite -width 1 -height $ring_height
make_fake_io_site -name IOLibCSite -width $ring_height -height $ring_height
make_io_sites -horizontal_site IOLibSite -vertical_site IOLibSite -corner_site IOLibCSite -offset 0
foreach {row insts} $rows {
  set at $row_start
  foreach name $insts {
    place_pad -row $row -location $at $name
    set at [expr {$at + [ord::dbu_to_microns [[[$block findInst $name] getMaster] getWidth]]}]
  }
}
place_corners $corner
foreach {row insts} $rows {
  place_io_fill -row $row {*}$fillers
}
connect_by_abutment
remove_io_rows

# Core cells: each one inside the core, opposite the ring pin it serves
lassign $core core_x0 core_y0 core_x1 core_y1
foreach name $core_cells {
  set inst [$block findInst $name]
  set ring_pin ""
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net eq "NULL" || [$net isSpecial]} {
      continue
    }
    foreach other [$net getITerms] {
      if {[$other getInst] ne $inst} {
        set ring_pin $other
      }
    }
  }
  if {$ring_pin eq ""} {
    error "route-test: $name has no ring pin"
  }
  set box [$ring_pin getBBox]
  set x [ord::dbu_to_microns [expr {([$box xMin] + [$box xMax]) / 2}]]
  set y [ord::dbu_to_microns [expr {([$box yMin] + [$box yMax]) / 2}]]
  set x [expr {min(max($x, $core_x0 + $inset), $core_x1 - $inset)}]
  set y [expr {min(max($y, $core_y0 + $inset), $core_y1 - $inset)}]
  place_inst -name $name -location [list $x $y]
}
detailed_placement

# Routing
set_thread_count $threads
set_routing_layers -signal $layers
set_global_routing_layer_adjustment $layers 0.05
# The global router goes on past congestion so that the detailed router names
# the pins it cannot reach; the log's congestion warning still fails the test.
set start [clock milliseconds]
global_route -allow_congestion
puts "route-test time global_route [format %.3f [expr {([clock milliseconds] - $start) / 1000.0}]]"
set start [clock milliseconds]
detailed_route -output_drc $drc_report -droute_end_iter $end_iteration -verbose 1
puts "route-test time detailed_route [format %.3f [expr {([clock milliseconds] - $start) / 1000.0}]]"

# Every pin of every signal net must hold a point of the net's wire on one of its layers.
# The router's own connectivity check only sees pins that some wire already reaches.
proc wire_points {wire} {
  set points {}
  set decoder [odb::dbWireDecoder]
  $decoder begin $wire
  set layer ""
  set last ""
  while {[set op [$decoder next]] != $odb::dbWireDecoder_END_DECODE} {
    if {$op == $odb::dbWireDecoder_PATH || $op == $odb::dbWireDecoder_JUNCTION
        || $op == $odb::dbWireDecoder_SHORT || $op == $odb::dbWireDecoder_VWIRE} {
      set layer [[$decoder getLayer] getName]
    } elseif {$op == $odb::dbWireDecoder_POINT || $op == $odb::dbWireDecoder_POINT_EXT} {
      set last [lrange [$decoder getPoint] 0 1]
      lappend points [list $layer {*}$last]
    } elseif {$op == $odb::dbWireDecoder_TECH_VIA || $op == $odb::dbWireDecoder_VIA} {
      if {$op == $odb::dbWireDecoder_TECH_VIA} {
        set via [$decoder getTechVia]
      } else {
        set via [$decoder getVia]
      }
      set bottom [[$via getBottomLayer] getName]
      set top [[$via getTopLayer] getName]
      lappend points [list $bottom {*}$last] [list $top {*}$last]
      set layer [expr {$layer eq $bottom ? $top : $bottom}]
    }
  }
  return $points
}

proc reaches {points iterm} {
  foreach shape [$iterm getGeometries] {
    lassign $shape layer rect
    set name [$layer getName]
    foreach point $points {
      lassign $point on x y
      if {$on eq $name && $x >= [$rect xMin] && $x <= [$rect xMax]
          && $y >= [$rect yMin] && $y <= [$rect yMax]} {
        return 1
      }
    }
  }
  return 0
}

foreach net [$block getNets] {
  if {[$net isSpecial] || [llength [$net getITerms]] < 2} {
    continue
  }
  set wire [$net getWire]
  set points {}
  if {$wire ne "NULL"} {
    set points [wire_points $wire]
  }
  set reached 0
  foreach iterm [$net getITerms] {
    incr reached [reaches $points $iterm]
  }
  puts "route-test net [$net getName] pins [llength [$net getITerms]] reached $reached"
}
puts "route-test end"
