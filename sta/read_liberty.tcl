# Read every Liberty file in LIBERTY_FILES
if {![info exists env(LIBERTY_FILES)] || [llength $env(LIBERTY_FILES)] == 0} {
  puts "read_liberty.tcl: LIBERTY_FILES names no file"
  exit 1
}

foreach file $env(LIBERTY_FILES) {
  puts "reading $file"
  if {[catch {read_liberty $file} message]} {
    puts "read_liberty failed on $file: $message"
    exit 1
  }
}
puts "read [llength $env(LIBERTY_FILES)] Liberty files"
