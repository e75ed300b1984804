# Stub shared helpers whose drawing fails

# Stop as a failed drawing would
puts "common.tcl: drawing the stub layout"
exit 1
