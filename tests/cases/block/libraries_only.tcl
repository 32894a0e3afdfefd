# a database with libraries and no block
foreach lef $::env(CASE_LEFS) {
  read_lef $lef
}
write_db $::env(CASE_ODB)
