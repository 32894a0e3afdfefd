if { [catch { read_db $::env(MASTERS_ODB) } message] } {
  puts "masters: error: $message"
  exit 2
}
set block [ord::get_db_block]
if { $block == "NULL" } {
  puts "masters: error: the database holds no block"
  exit 2
}

foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set key "[$master getName] [[$master getLib] getName]"
  if { [info exists counts($key)] } {
    incr counts($key)
  } else {
    set counts($key) 1
  }
}
foreach key [lsort [array names counts]] {
  puts "masters: master $key $counts($key)"
}
puts "masters: end [llength [$block getInsts]]"
