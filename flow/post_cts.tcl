# The SDC is read again now that the tree exists, so the clock is propagated
# and the drt bounds count the clock latency before repair.
set ::clock_tree_built 1
source $::env(QP_LOGIC_SDC)

# The DRT register is moved off the tree onto the clock pin's own net, since
# its clock to drt delay must fit the phase-flip window and the tree's two
# buffer levels take 0.32 ns of it at slow. The PRBS registers stay on the
# tree, which moves that much of the prbs to drt path's setup margin to hold.
set block [ord::get_db_block]
set clock_net [[$block findBTerm clk] getNet]
set net [[$block findBTerm drt] getNet]
set register ""
for {set depth 0} {$depth < 8 && $register eq ""} {incr depth} {
    set driver ""
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} {
            set driver [$iterm getInst]
        }
    }
    if {$driver eq ""} {
        error "no driver found on the path back from drt"
    }
    if {[[$driver getMaster] isSequential]} {
        set register $driver
    } else {
        set net [[$driver findITerm A] getNet]
    }
}
if {$register eq ""} {
    error "the DRT register was not found behind drt"
}
set clock_pin [$register findITerm CLK]
$clock_pin disconnect
$clock_pin connect $clock_net
puts "qp_logic: [$register getName] clocked from [$clock_net getName]"

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
