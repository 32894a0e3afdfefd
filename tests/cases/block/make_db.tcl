# a database of one unplaced instance of each master named in CASE_MASTERS
foreach lef $::env(CASE_LEFS) {
  read_lef $lef
}
set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip proof]
set index 0
foreach name $::env(CASE_MASTERS) {
  set master [$db findMaster $name]
  if { $master == "NULL" } {
    puts "make_db: no master $name"
    exit 2
  }
  odb::dbInst_create $block $master u_$index
  incr index
}
write_db $::env(CASE_ODB)
