# Run by the flow before pdngen (PRE_PDN_TCL). pdngen lays a followpin rail
# along every row and takes the upper edge of an R0 row as power. An odrel_dh
# row is two unithd rows high, and both its edges are VGND, so a rail drawn
# from it would put VDD on VGND. The odrel_dh rows are removed here and
# rebuilt by pdn_restore_dh_rows.tcl once the grid is drawn, so that the rails
# come from the unithd rows alone and alternate VGND and VDD every 2.72 um.

set ::odrel_dh_rows {}
foreach row [[ord::get_db_block] getRows] {
  if {[[$row getSite] getName] ne "odrel_dh"} {
    continue
  }
  lassign [$row getOrigin] x y
  lappend ::odrel_dh_rows [list [$row getName] [$row getSite] $x $y \
    [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
  odb::dbRow_destroy $row
}
if {[llength $::odrel_dh_rows] == 0} {
  utl::error FLW 901 "pdn_hide_dh_rows: the block has no odrel_dh row"
}
puts "pdn_hide_dh_rows: [llength $::odrel_dh_rows] odrel_dh rows hidden from pdngen"
