# Detailed routing passes
# The flow calls detailed_route with -single_step_dr: the router reads the design, assigns
# tracks and stops before its first pass. This script, run as the step's POST hook, then
# drives the passes one at a time with drt::step_dr and commits the routes with
# drt::step_end. OpenROAD's source calls this interface one for developing the router's
# schedule and keeps it out of the command's help, so a release that drops it stops the
# flow here rather than routing differently.
#
# Each pass takes the nine fields of a line of the router's own table (FlexDR strategy):
#   window in global-routing cells, window offset, maze passes inside a window,
#   route shape cost, marker cost, fixed shape cost, marker decay,
#   rip-up (0 nets in violations, 1 every net in the window), follow the guides.
# Costs are in the router's units, a route shape 8 and a marker 32.
#
# The stock table reroutes every window that holds a violation three times over before it
# rips up only the nets in violations. On this logic the first pass leaves about 550 to
# 900 violations in nearly every window, so the second and third passes reroute the whole
# die again. Here every pass runs on windows of 10 cells, and the passes after the first
# rip up only the nets in violations, with three maze passes as in the stock first passes. The
# stock table's repair passes (its lines 3 to 64) follow as the table lists them, for a
# layout that the short passes leave unfinished; the router's own loop would also widen
# the windows of those passes while violations remain.

set shape 8
set marker 32

# window offset maze route-shape marker fixed-shape decay rip-up guides
set passes [list \
  [list 10  0 3 $shape 0       $shape              0.95 1 1] \
  [list 10 -3 3 $shape $marker [expr {2 * $shape}] 0.95 0 0] \
  [list 10 -6 3 $shape $marker [expr {2 * $shape}] 0.95 0 0] \
  [list 10 -1 3 $shape $marker [expr {2 * $shape}] 0.95 0 0] \
  [list 10 -4 3 $shape $marker [expr {2 * $shape}] 0.95 0 0] \
  [list 10 -8 3 $shape $marker [expr {2 * $shape}] 0.95 0 0]]

# The stock table from its line 3, as window offset maze route-shape marker fixed-shape
# decay rip-up, in units of the two costs above. None of these passes follows the guides.
set stock {
  {7  0  8  1  1   2 0.950 0} {7 -1  8  1  1   2 0.950 0} {7 -2  8  1  1   2 0.950 0}
  {7 -3  8  1  1   2 0.950 0} {7 -4  8  1  1   2 0.950 0} {7 -5  8  1  1   2 0.950 0}
  {7 -6  8  1  1   2 0.950 0} {7  0  8  2  1   3 0.950 0} {7 -1  8  2  1   3 0.950 0}
  {7 -2  8  2  1   3 0.950 0} {7 -3  8  2  1   3 0.950 0} {7 -4  8  2  1   3 0.950 0}
  {7 -5  8  2  1   4 0.950 0} {7 -6  8  2  1   4 0.950 0} {7 -3  8  1  1   4 0.950 1}
  {7  0  8  4  1   4 0.950 0} {7 -1  8  4  1   4 0.950 0} {7 -2  8  4  1  10 0.950 0}
  {7 -3  8  4  1  10 0.950 0} {7 -4  8  4  1  10 0.950 0} {7 -5  8  1  1  10 0.950 2}
  {7 -6  8  4  1  10 0.950 0} {5 -2  8  1  1  10 0.950 1} {7  0  8  8  2  10 0.950 0}
  {7 -1  8  8  2  10 0.950 0} {7 -2  8  8  2  10 0.950 0} {7 -3  8  8  2  10 0.950 0}
  {7 -4  8  1  1  50 0.950 2} {7 -5  8  8  2  50 0.950 0} {7 -6  8  8  2  50 0.950 0}
  {3 -1  8  1  1  50 0.950 1} {7  0  8 16  4  50 0.950 0} {7 -1  8 16  4  50 0.950 0}
  {7 -2  8 16  4  50 0.950 0} {7 -3  8  1  1  50 0.950 2} {7 -4  8 16  4  50 0.950 0}
  {7 -5  8 16  4  50 0.950 0} {7 -6  8 16  4 100 0.990 0} {3 -2  8  1  1 100 0.990 1}
  {7  0 16 16  4 100 0.990 0} {7 -1 16 16  4 100 0.990 0} {7 -2 16  1  1 100 0.990 2}
  {7 -3 16 16  4 100 0.990 0} {7 -4 16 16  4 100 0.990 0} {7 -5 16 16  4 100 0.990 0}
  {7 -6 16 16  4 100 0.990 0} {3  0  8  1  1 100 0.990 1} {7  0 32 32  8 100 0.999 0}
  {7 -1 32  1  1 100 0.999 2} {7 -2 32 32  8 100 0.999 0} {7 -3 32 32  8 100 0.999 0}
  {7 -4 32 32  8 100 0.999 0} {7 -5 32 32  8 100 0.999 0} {7 -6 32 32  8 100 0.999 0}
  {3 -1  8  1  1 100 0.999 1} {7  0 64  1  1 100 0.999 2} {7 -1 64 64 16 100 0.999 0}
  {7 -2 64 64 16 100 0.999 0} {7 -3 64 64 16 100 0.999 0} {7 -4 64 64 16 100 0.999 0}
  {7 -5 64 64 16 100 0.999 0} {7 -6 64 64 16 100 0.999 0}
}
foreach line $stock {
  lassign $line window offset maze route_shape marker_cost fixed_shape decay ripup
  # rip-up 2 (nets near violations) takes the unit costs, as in the stock table
  lappend passes [list $window $offset $maze [expr {$route_shape * $shape}] \
    [expr {$marker_cost * $marker}] [expr {$fixed_shape * $shape}] $decay $ripup 0]
}

set pass 0
foreach args $passes {
  drt::step_dr {*}$args
  set left [detailed_route_num_drvs]
  puts "route_passes: pass $pass ($args) leaves $left violations"
  incr pass
  if { $left == 0 } {
    break
  }
}
drt::step_end
