# window: the vwin thresholds and the comparator offset allowance, shared by the osc and vwin benches
#
# The comparators trip at vlo and vhi from the bias divider (0.25 and 0.75 vdd). The osc bench judges the bands
# on the window moved inward by the offset allowance, and the vwin bench fails when any offset it measures is
# larger, so the range and overlap rows hold for every comparator the mismatch draws allow.

# The allowance is the vwin bench's worst trip-point error over the three corners and ten draws (17.9 mV,
# the low comparator at ff, the divider's own error included), rounded up to the next 5 mV.
namespace eval window {
    variable low_fraction 0.25
    variable high_fraction 0.75
    variable offset_allowance 0.020
}

# Lowest and highest vctrl, in volts, at which a band is judged
proc window::edges {vdd} {
    variable low_fraction
    variable high_fraction
    variable offset_allowance
    return [list [expr {$low_fraction * $vdd + $offset_allowance}] [expr {$high_fraction * $vdd - $offset_allowance}]]
}
