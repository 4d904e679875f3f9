# Run by the flow after pdngen (POST_PDN_TCL): rebuild the odrel_dh rows that
# pdn_hide_dh_rows.tcl removed, with their names, origins, orientations and
# site counts.

if {![info exists ::odrel_dh_rows] || [llength $::odrel_dh_rows] == 0} {
  utl::error FLW 902 "pdn_restore_dh_rows: no odrel_dh rows were recorded before pdngen"
}
set block [ord::get_db_block]
foreach row $::odrel_dh_rows {
  lassign $row name site x y orient direction count spacing
  odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
puts "pdn_restore_dh_rows: [llength $::odrel_dh_rows] odrel_dh rows restored"
