# Read every Liberty named on the command line and list its cells
foreach path $argv {
  puts "read_liberty $path"
  read_liberty $path
}
foreach library [get_libs *] {
  foreach cell [get_lib_cells [get_name $library]/*] {
    report_lib_cell [get_full_name $cell]
  }
}
exit
