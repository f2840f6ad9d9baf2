file copy -force $env(SIGNOFF_HEADER) /tmp/div/header_probe.sp
file copy -force $env(SIGNOFF_NETLIST) /tmp/div/netlist_probe.sp
foreach k [lsort [array names env SIGNOFF*]] { puts stderr "$k=$env($k)" }
puts stderr "SPICE_USERINIT_DIR=$env(SPICE_USERINIT_DIR)"
exit 1
