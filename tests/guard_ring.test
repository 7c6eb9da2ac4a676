# Guard-ring check on lfc_integrator and faults derived from its layout
package require tcltest
namespace import ::tcltest::*

namespace eval ::guard_ring_test {
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    variable layout build/gds/lfc_integrator.gds
    variable cases build/tests/guard_ring
    variable problem ""

    # exit code and output of one Python run
    proc run {args} {
        variable python
        if {[catch {exec $python {*}$args 2>@1} output options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] eq "CHILDSTATUS"} {
                regsub {\n?child process exited abnormally$} $output {} output
                return [list [lindex $status 2] $output]
            }
            return [list -1 $output]
        }
        return [list 0 $output]
    }

    proc check {name args} {
        variable cases
        variable problem
        if {$problem ne ""} {
            error $problem
        }
        lassign [run checks/guard_ring.py [file join $cases $name.gds] {*}$args] code output
        return "$code: $output"
    }

    # stale cases would hide a missing layout
    file delete -force $cases
    file mkdir $cases
    if {![file exists $layout]} {
        set problem "$layout not found: build the layout first with\
            magic -dnull -noconsole -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc\
            layout/lfc_integrator.tcl"
    } else {
        lassign [run tests/cases/guard_ring_cases.py $layout $cases] code output
        if {$code != 0} {
            set problem "guard-ring case generator failed ($code): $output"
        } else {
            source [file join $cases expected.tcl]
        }
    }
}

# cases named in the plan
test guard_ring-1.1 {clean layout passes} -body {
    guard_ring_test::check clean
} -match glob -result {0: guard ring lfc_integrator: pass (*}

test guard_ring-1.2 {ring removed on every layer fails} -body {
    guard_ring_test::check ring_deleted
} -match glob -result {1: guard ring lfc_integrator: fail: no closed p+ ring*}

test guard_ring-1.3 {0.01 um cut through the ring fails} -body {
    guard_ring_test::check ring_gap
} -match glob -result {1: guard ring lfc_integrator: fail: no closed p+ ring*}

test guard_ring-1.4 {NMOS active 0.1 um out of the hole fails} -body {
    guard_ring_test::check switch_out
} -match glob -result "1: guard ring lfc_integrator: fail: transistor active $::guard_ring_test::expected(switch_out) is not inside the ring hole"

test guard_ring-1.5 {garbled file is an error} -body {
    guard_ring_test::check garbled
} -match glob -result {2: guard ring: error: *not a GDS stream}

test guard_ring-1.6 {missing file is an error} -body {
    guard_ring_test::check missing
} -match glob -result {2: guard ring: error: *no such file}

# ring closure on each layer
test guard_ring-2.1 {0.01 um cut through Activ alone fails} -body {
    guard_ring_test::check activ_gap
} -match glob -result {1: guard ring lfc_integrator: fail: no closed p+ ring*}

test guard_ring-2.2 {0.01 um cut through pSD alone fails} -body {
    guard_ring_test::check psd_gap
} -match glob -result {1: guard ring lfc_integrator: fail: no closed p+ ring*}

test guard_ring-2.3 {0.01 um cut through Metal1 alone fails} -body {
    guard_ring_test::check metal_gap
} -match glob -result {1: guard ring lfc_integrator: fail: Metal1 over the p+ ring is not closed}

test guard_ring-2.4 {0.01 um of NWell across the ring fails} -body {
    guard_ring_test::check nwell_cut
} -match glob -result {1: guard ring lfc_integrator: fail: no closed p+ ring*}

# enclosure
test guard_ring-3.1 {NMOS active 0.1 um inside the hole passes} -body {
    guard_ring_test::check switch_in
} -match glob -result {0: guard ring lfc_integrator: pass (*2 MIM and 2 transistor actives*}

test guard_ring-3.2 {MIM 0.1 um out of the hole fails} -body {
    guard_ring_test::check mim_out
} -match glob -result "1: guard ring lfc_integrator: fail: MIM $::guard_ring_test::expected(mim_out) is not inside the ring hole"

test guard_ring-3.3 {empty ring scanned before the guard ring is passed over} -body {
    guard_ring_test::check extra_ring_before
} -match glob -result "0: guard ring lfc_integrator: pass ($::guard_ring_test::expected(ring)*"

test guard_ring-3.4 {empty ring scanned after the guard ring is passed over} -body {
    guard_ring_test::check extra_ring_after
} -match glob -result "0: guard ring lfc_integrator: pass ($::guard_ring_test::expected(ring)*"

# contacts, 2 um limit
test guard_ring-4.1 {2.0 um without Cont passes} -body {
    guard_ring_test::check contact_gap_limit
} -match glob -result {0: guard ring lfc_integrator: pass (*longest stretch without Cont 2 um*}

test guard_ring-4.2 {2.01 um without Cont fails} -body {
    guard_ring_test::check contact_gap
} -match glob -result {1: guard ring lfc_integrator: fail: ring without Cont over 2.01 um at *}

test guard_ring-4.3 {longest stretch reported when it comes last} -body {
    guard_ring_test::check contact_gaps_up
} -match glob -result "1: guard ring lfc_integrator: fail: ring without Cont $::guard_ring_test::expected(gap_up)*"

test guard_ring-4.4 {longest stretch reported when it comes first} -body {
    guard_ring_test::check contact_gaps_down
} -match glob -result "1: guard ring lfc_integrator: fail: ring without Cont $::guard_ring_test::expected(gap_down)*"

# VSS label
test guard_ring-5.1 {no VSS label fails} -body {
    guard_ring_test::check no_label
} -match glob -result {1: guard ring lfc_integrator: fail: no VSS label on the ring Metal1}

test guard_ring-5.2 {VSS label 0.01 um off the ring Metal1 fails} -body {
    guard_ring_test::check label_off
} -match glob -result {1: guard ring lfc_integrator: fail: no VSS label on the ring Metal1}

# inputs
test guard_ring-6.1 {cell named on the command line} -body {
    guard_ring_test::check clean lfc_integrator
} -match glob -result {0: guard ring lfc_integrator: pass (*}

test guard_ring-6.2 {missing cell is an error} -body {
    guard_ring_test::check clean lfc_nocell
} -match glob -result {2: guard ring: error: *no cell lfc_nocell}

test guard_ring-6.3 {truncated GDS is an error} -body {
    guard_ring_test::check truncated
} -match glob -result {2: guard ring: error: *}

cleanupTests
