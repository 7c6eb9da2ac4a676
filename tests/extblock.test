# EXTBlock over the rppd bodies of a Magic GDS
package require tcltest
namespace import ::tcltest::*

namespace eval ::extblock_test {
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    variable cases build/tests/extblock
    variable copies 0
    file delete -force $cases
    file mkdir $cases
    exec $python tests/cases/extblock_cases.py $cases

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

    # EXTBlock shapes of a case after the script ran, as boxes in um
    # Each call works on a fresh copy, since a second pass would add the shapes again
    proc blocks {name} {
        variable python
        variable cases
        variable copies
        set copy $cases/$name-[incr copies].gds
        file copy -force $cases/$name.gds $copy
        set status [run layout/extblock.py $copy]
        set script {
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1])
top = layout.top_cells()[0]
region = db.Region(top.begin_shapes_rec(layout.layer(111, 0)))
print(" ".join("{%.2f %.2f %.2f %.2f}" % (b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu) for b in (p.bbox() for p in region.each())))
}
        list {*}$status [exec $python -c $script $copy]
    }
}

namespace eval ::extblock_test {
    # The poly runs from -0.5 to 2.5 um and 0 to 0.5 um, so 0.18 um more on every side
    test extblock-1 {one body gets one shape 0.18 um round its poly and heads} -body {
        lrange [blocks one] 0 0
    } -result 0
    test extblock-1b {the shape's edges} -body {
        lindex [blocks one] end
    } -result {{-0.18 -0.68 0.68 2.68}}

    # 0.3 um between the poly of the two bodies: their grown shapes would sit 0 um apart
    test extblock-2 {bodies closer than the EXTBlock spacing share one shape} -body {
        llength [lindex [blocks close] end]
    } -result 1

    # 1.0 um between the poly: 0.64 um between the shapes, above the 0.31 um spacing
    test extblock-3 {bodies far apart keep a shape each} -body {
        llength [lindex [blocks apart] end]
    } -result 2

    test extblock-4 {a layout with no rppd fails} -body {
        run layout/extblock.py $cases/none.gds
    } -match glob -result {1 {extblock: no rppd body in *none.gds}}

    test extblock-5 {poly under nSD is no rppd body} -body {
        run layout/extblock.py $cases/nsd.gds
    } -match glob -result {1 {extblock: no rppd body in *nsd.gds}}

    test extblock-6 {two top cells fail} -body {
        run layout/extblock.py $cases/twotops.gds
    } -match glob -result {1 {extblock: *twotops.gds has 2 top cells, not one}}

    test extblock-7 {a missing file fails} -body {
        lindex [run layout/extblock.py $cases/nofile.gds] 0
    } -result 1

    test extblock-8 {no argument is a usage error} -body {
        run layout/extblock.py
    } -result {1 {usage: extblock.py GDS}}
}

cleanupTests
