# Groups disabled with no design

# Call disable_false_when before any design is linked, which must stop with an error
source ../../../sta/false_when.tcl
puts "disabled [disable_false_when]"
