# the guard-ring check on small layouts that the test draws

set guard_python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set guard_folder [file join $::root build tests guard_ring]
file delete -force $guard_folder
exec $guard_python [file join $::root tests cases guard_ring_draw.py] $guard_folder

# exit status and output of the check on one drawn layout
proc guard_ring {name} {
    set code 0
    if {[catch {exec $::guard_python [file join $::root checks guard_ring.py] \
            [file join $::guard_folder $name.gds] 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $code $output
}

test guard-ring-closed {a closed ring of tap, li1 and met1 on vss round sum passes} -body {
    guard_ring closed
} -result {0 {guard ring: PASS: 3 shapes of net sum inside one closed ring on vss}}

test guard-ring-gap {the same ring with a gap of 0.27 um in its east side fails} -body {
    guard_ring gap
} -result {1 {guard ring: FAIL: the ring round net sum has a gap: tap, li1 and met1 do not close round it}}

test guard-ring-outside {one met1 piece of sum just outside the ring fails} -body {
    guard_ring outside
} -result {1 {guard ring: FAIL: 1 shapes of net sum lie outside the ring, the first near (11.050, 5.000) um}}

test guard-ring-other-net {a closed ring on a net other than vss fails} -body {
    guard_ring other_net
} -result {1 {guard ring: FAIL: the ring round net sum is on other, not vss}}

test guard-ring-no-label {a layout without the label sum fails} -body {
    guard_ring no_label
} -result {1 {guard ring: FAIL: no label 'sum' on metal, so net sum can't be traced}}

test guard-ring-no-tap {a layout without the tap layer fails} -body {
    guard_ring no_tap
} -result {1 {guard ring: FAIL: layer tap (65/44) is missing}}

test guard-ring-truncated {a GDS cut in half fails} -body {
    lassign [guard_ring truncated] code output
    list $code [string match {guard ring: FAIL: cannot read *} $output]
} -result {1 1}
