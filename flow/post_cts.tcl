# Clock buffers are named after the clock's net, in[4]. The final SPEF escapes the brackets in their names
# and its reader then can't find them, so the tree would lose its parasitics.
foreach inst [[ord::get_db_block] getInsts] {
  set name [$inst getName]
  if { [string match "clkbuf_*" $name] && [string first "\[" $name] >= 0 } {
    $inst rename [string map {"\[" "_" "\]" ""} $name]
  }
}
