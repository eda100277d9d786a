# ANTENNA DIODES AT THE MACRO
# The macro's abstract carries no gate area, so the router cannot see the charge its inputs
# collect. A diode is put below each input pin and beside each gate that the macro drives.
set block [ord::get_db_block]
set diode [[ord::get_db] findMaster sg13g2_antennanp]
set row_height [[[lindex [$block getRows] 0] getSite] getHeight]
set count 0

proc place_diode {block diode net x y} {
    upvar count count
    set instance [odb::dbInst_create $block $diode "macro_antenna_$count"]
    incr count
    $instance setLocation [expr {$x - [$diode getWidth] / 2}] $y
    $instance setPlacementStatus PLACED
    # The analog inputs' nets are dont_touch, which odb holds against any new pin as well.
    set kept [$net isDoNotTouch]
    $net setDoNotTouch 0
    [$instance findITerm A] connect $net
    $net setDoNotTouch $kept
}

foreach macro [$block getInsts] {
    if {[[$macro getMaster] getName] ne "ldo_top"} {
        continue
    }
    set bottom [[$macro getBBox] yMin]
    foreach pin [$macro getITerms] {
        set net [$pin getNet]
        if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
            continue
        }
        if {[[$pin getMTerm] getIoType] eq "INPUT"} {
            set box [$pin getBBox]
            place_diode $block $diode $net [expr {([$box xMin] + [$box xMax]) / 2}] [expr {$bottom - $row_height}]
            continue
        }
        foreach sink [$net getITerms] {
            if {[$sink isInputSignal] && [$sink getInst] ne $macro} {
                set location [[$sink getInst] getLocation]
                place_diode $block $diode $net [lindex $location 0] [lindex $location 1]
            }
        }
    }
}
puts "Placed $count antenna diodes at the macro."

global_connect
detailed_placement
check_placement -verbose
