foreach k [lsort [array names ::env]] { puts stderr "$k=$::env($k)" }
puts stderr [exec pwd]
exit 1
