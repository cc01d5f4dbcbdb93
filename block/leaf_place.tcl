# Each array and reference output drives one leaf or2_1, fixed against its X pin before global
# placement, so that every detector net stays inside the stated load band of bench/detector_load.toml
# whatever the rest of the placement does. The leaf sits in the row that holds the middle of the pin,
# one halo beyond a macro or abutting a row cell, flipped so that its A pin faces the output.
# This runs after the rows are cut around the macros, because cut_rows leaves a row whole once it
# holds a placed cell.
proc site_row {block y} {
  foreach row [$block getRows] {
    set box [$row getBBox]
    if {[$box yMin] <= $y && $y < [$box yMax]} {
      return $row
    }
  }
  error "no row holds y [expr {$y / double([$block getDefUnits])}] um"
}

proc place_fixed {inst x row flipped} {
  set orient [$row getOrient]
  if {$flipped} {
    set orient [dict get {R0 MY MX R180} $orient]
  }
  $inst setOrient $orient
  $inst setLocation $x [[$row getBBox] yMin]
  $inst setPlacementStatus FIRM
}

proc place_leaf {leaf_name owner_name gap} {
  set block [ord::get_db_block]
  set owner [$block findInst $owner_name]
  set leaf [$block findInst $leaf_name]
  if {$owner == "NULL" || $leaf == "NULL"} {
    error "no instance $owner_name or $leaf_name to place"
  }
  set owner_box [$owner getBBox]
  set pin_box [[$owner findITerm X] getBBox]
  set row [site_row $block [expr {([$pin_box yMin] + [$pin_box yMax]) / 2}]]
  set site [[$row getSite] getWidth]
  set origin [[$row getBBox] xMin]
  set width [[$leaf getMaster] getWidth]
  set right [expr {[$owner_box xMax] - [$pin_box xMax] < [$pin_box xMin] - [$owner_box xMin]}]
  if {$right} {
    set x [expr {$origin + int(ceil(([$owner_box xMax] + $gap - $origin) / double($site))) * $site}]
  } else {
    set x [expr {$origin + int(floor(([$owner_box xMin] - $gap - $width - $origin) / double($site))) * $site}]
  }
  place_fixed $leaf $x $row [expr {!$right}]
}

set units [[ord::get_db_block] getDefUnits]
set halo [expr {round($::env(PSMON_LEAF_GAP) * $units)}]
foreach index {0 1 2 3} {
  place_leaf leaf_sense$index sense$index $halo
}

# the references and their leaves at the left end of the two lowest rows
proc left_row {block index} {
  set heights [lsort -integer -unique [lmap row [$block getRows] {[$row getBBox] yMin}]]
  set y [lindex $heights $index]
  set found ""
  foreach row [$block getRows] {
    if {[[$row getBBox] yMin] == $y && ($found == "" || [[$row getBBox] xMin] < [[$found getBBox] xMin])} {
      set found $row
    }
  }
  return $found
}

set block [ord::get_db_block]
foreach {reference leaf row_index} {ref_psc4 leaf_ref4 0 ref_psc1 leaf_ref1 1} {
  set row [left_row $block $row_index]
  set site [[$row getSite] getWidth]
  place_fixed [$block findInst $reference] [expr {[[$row getBBox] xMin] + 2 * $site}] $row 0
  place_leaf $leaf $reference 0
}
