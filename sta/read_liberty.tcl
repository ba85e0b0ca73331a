# Read every Liberty named in ZULU_LIBERTY and list its cells
foreach path $::env(ZULU_LIBERTY) {
  puts "read_liberty $path"
  read_liberty $path
}
foreach library [get_libs *] {
  foreach cell [get_lib_cells [get_name $library]/*] {
    report_lib_cell [get_full_name $cell]
  }
}
exit
