# Worst slack at each corner
foreach corner $::env(CORNERS) {
  puts "Corner: $corner"
  puts [format "worst slack max %.3f" [worst_slack -corner $corner -max]]
  puts [format "worst slack min %.3f" [worst_slack -corner $corner -min]]
}
