# Interpolation tests

# Table of f(x, y) = x*x + y*y/50 + x*y/20 on 3 slews by 4 loads
#
# The surface is quadratic along both axes, so bilinear interpolation misses
# it between grid points, and all twelve entries differ.
set interp_slews {1 2 4}
set interp_loads {10 20 40 80}
set interp_table {
    {3.5 10 35 133}
    {7 14 40 140}
    {20 28 56 160}
}

# Format a value to six decimals for an exact comparison
proc interp_six {value} {
    return [format %.6f $value]
}

# Grid points
tcltest::test interp-1 {bilinear returns every grid entry exactly} -body {
    set result {}
    foreach x $interp_slews row $interp_table {
        foreach y $interp_loads value $row {
            set got [weft::interp::bilinear $interp_slews $interp_loads $interp_table $x $y]
            if {$got != $value} {
                lappend result "$x $y: $got, not $value"
            }
        }
    }
    set result
} -result {}

tcltest::test interp-2 {the table is not bilinear: f(1.25, 35) = 28.25 but the interpolation gives 29.9375} -body {
    set x 1.25
    set y 35
    set exact [expr {$x * $x + $y * $y / 50.0 + $x * $y / 20.0}]
    list [interp_six $exact] [interp_six [weft::interp::bilinear $interp_slews $interp_loads $interp_table $x $y]]
} -result {28.250000 29.937500}

# Off the grid in both axes
#
# At x 1.25, y 35 the cell is slews 1 to 2 and loads 20 to 40, u = 0.25 and
# v = 0.75, with f(1,20) 10, f(1,40) 35, f(2,20) 14 and f(2,40) 40:
# 0.75*0.25*10 + 0.75*0.75*35 + 0.25*0.25*14 + 0.25*0.75*40
# = 1.875 + 19.6875 + 0.875 + 7.5 = 29.9375.
# With the axes exchanged (u = 0.75, v = 0.25) it would be 19.4375.
tcltest::test interp-3 {off the grid in both axes, first slew interval and a middle load interval} -body {
    interp_six [weft::interp::bilinear $interp_slews $interp_loads $interp_table 1.25 35]
} -result 29.937500

# At x 1.25, y 25: u = 0.25, v = 0.25 in the same cell
# 0.75*0.75*10 + 0.75*0.25*35 + 0.25*0.75*14 + 0.25*0.25*40
# = 5.625 + 6.5625 + 2.625 + 2.5 = 17.3125
tcltest::test interp-4 {off the grid in both axes, a quarter into each interval} -body {
    interp_six [weft::interp::bilinear $interp_slews $interp_loads $interp_table 1.25 25]
} -result 17.312500

# Last interval of each axis
#
# At x 2.5, y 70 the cell is slews 2 to 4 and loads 40 to 80, u = 0.25 and
# v = 0.75, with f(2,40) 40, f(2,80) 140, f(4,40) 56 and f(4,80) 160:
# 0.75*0.25*40 + 0.75*0.75*140 + 0.25*0.25*56 + 0.25*0.75*160
# = 7.5 + 78.75 + 3.5 + 30 = 119.75
tcltest::test interp-5 {last interval of both axes} -body {
    interp_six [weft::interp::bilinear $interp_slews $interp_loads $interp_table 2.5 70]
} -result 119.750000

# At x 3.5, y 12.5: slews 2 to 4 (u = 0.75), loads 10 to 20 (v = 0.25),
# with f(2,10) 7, f(2,20) 14, f(4,10) 20 and f(4,20) 28:
# 0.25*0.75*7 + 0.25*0.25*14 + 0.75*0.75*20 + 0.75*0.25*28
# = 1.3125 + 0.875 + 11.25 + 5.25 = 18.6875
tcltest::test interp-6 {last slew interval, first load interval} -body {
    interp_six [weft::interp::bilinear $interp_slews $interp_loads $interp_table 3.5 12.5]
} -result 18.687500

# At x 1.75, y 50: slews 1 to 2 (u = 0.75), loads 40 to 80 (v = 0.25),
# with f(1,40) 35, f(1,80) 133, f(2,40) 40 and f(2,80) 140:
# 0.25*0.75*35 + 0.25*0.25*133 + 0.75*0.75*40 + 0.75*0.25*140
# = 6.5625 + 8.3125 + 22.5 + 26.25 = 63.625
tcltest::test interp-7 {first slew interval, last load interval} -body {
    interp_six [weft::interp::bilinear $interp_slews $interp_loads $interp_table 1.75 50]
} -result 63.625000

# Shape errors
tcltest::test interp-8 {two rows for three slews fail} -body {
    weft::interp::bilinear $interp_slews $interp_loads [lrange $interp_table 0 1] 1.5 15
} -returnCodes error -match glob -result {table has 2 rows for 3 index_1 values}

tcltest::test interp-9 {a row of three values for four loads fails} -body {
    weft::interp::bilinear $interp_slews $interp_loads [lreplace $interp_table 1 1 {7 14 40}] 1.5 15
} -returnCodes error -match glob -result {table row has 3 values for 4 index_2 values}

tcltest::test interp-10 {a slew axis of one point fails} -body {
    weft::interp::bilinear {1} $interp_loads {{3.5 10 35 133}} 1 15
} -returnCodes error -result {an axis needs two points at least, it has 1}

tcltest::test interp-11 {a load axis of one point fails} -body {
    weft::interp::bilinear $interp_slews {10} {{3.5} {7} {20}} 1.5 10
} -returnCodes error -result {an axis needs two points at least, it has 1}

# Interval at and just past each breakpoint
tcltest::test interp-12 {interval of the slew axis at, below and past each breakpoint} -body {
    lmap value {0.999 1 1.001 1.999 2 2.001 3.999 4 4.001} {
        weft::interp::interval $interp_slews $value
    }
} -result {0 0 0 0 1 1 1 1 1}

tcltest::test interp-13 {interval of the load axis at, below and past each breakpoint} -body {
    lmap value {9.99 10 10.01 19.99 20 20.01 39.99 40 40.01 79.99 80 80.01} {
        weft::interp::interval $interp_loads $value
    }
} -result {0 0 0 0 1 1 1 2 2 2 2 2}

# Allowance around 0.04 ns, where 2.5 % equals the 1 ps floor
tcltest::test interp-14 {allowance is the floor at and below 0.04 ns and 2.5 % above it} -body {
    lmap reference {0.0399 0.04 0.0401 -0.0401 1.0} {
        format %.7f [weft::interp::allowance $reference 2.5 0.001]
    }
} -result {0.0010000 0.0010000 0.0010025 0.0010025 0.0250000}

# Miss of 1 ps over the allowance: 0.001 / 0.001 = 1 at 0.0399 ns, and
# 0.001 / 0.0010025 = 0.997506 at 0.0401 ns; 0.03 / 0.025 = 1.2 at 1 ns
tcltest::test interp-15 {miss just either side of 0.04 ns, and at 1 ns} -body {
    list [format %.6f [weft::interp::miss 0.0399 0.0409 2.5 0.001]] \
        [format %.6f [weft::interp::miss 0.0401 0.0411 2.5 0.001]] \
        [format %.6f [weft::interp::miss 1.0 1.03 2.5 0.001]]
} -result {1.000000 0.997506 1.200000}

tcltest::test interp-16 {miss is negative when the interpolation lies below the simulation} -body {
    list [format %.6f [weft::interp::miss 0.0399 0.0389 2.5 0.001]] \
        [format %.6f [weft::interp::miss 0.0401 0.0391 2.5 0.001]] \
        [format %.6f [weft::interp::miss 1.0 0.97 2.5 0.001]]
} -result {-1.000000 -0.997506 -1.200000}

# Axis choice
tcltest::test interp-17 {split_choice takes the larger edge error, in both orders} -body {
    list [weft::interp::split_choice 0.3 0.2] [weft::interp::split_choice 0.2 0.3] \
        [weft::interp::split_choice -0.3 0.2] [weft::interp::split_choice 0.2 -0.3]
} -result {slew load slew load}

tcltest::test interp-18 {split_choice on equal errors below half the target takes the slew axis alone} -body {
    list [weft::interp::split_choice 0.3 0.3] [weft::interp::split_choice 0 0]
} -result {slew slew}

tcltest::test interp-19 {split_choice on equal errors of half the target or more takes both axes} -body {
    list [weft::interp::split_choice 0.5 0.5] [weft::interp::split_choice 2 2]
} -result {{slew load} {slew load}}

tcltest::test interp-20 {split_choice adds the smaller axis at half the target, not just below it} -body {
    list [weft::interp::split_choice 0.8 0.5] [weft::interp::split_choice 0.8 0.49] \
        [weft::interp::split_choice 0.5 0.8] [weft::interp::split_choice 0.49 0.8]
} -result {{slew load} slew {slew load} load}

# Splitting an axis
tcltest::test interp-21 {midpoint of two index values} -body {
    list [weft::interp::midpoint 1 2] [weft::interp::midpoint 0.005 0.02] [weft::interp::midpoint 0.1 0.25]
} -result {1.5 0.0125 0.175}

tcltest::test interp-22 {midpoint rounded onto or past an end fails} -body {
    list [catch {weft::interp::midpoint 1 1.0000001} first] $first \
        [catch {weft::interp::midpoint 1.2345671 1.2345679} second] $second
} -result {1 {the interval 1 to 1.0000001 is too short to split at six digits} 1 {the interval 1.2345671 to 1.2345679 is too short to split at six digits}}

tcltest::test interp-23 {split_axis inserts the midpoints of the marked intervals} -body {
    list [weft::interp::split_axis $interp_slews {1}] [weft::interp::split_axis $interp_loads {2 0 0}] \
        [weft::interp::split_axis $interp_loads {}]
} -result {{1 2 3 4} {10 15 20 40 60 80} {10 20 40 80}}

tcltest::test interp-24 {split_axis fails on an interval past the last one} -body {
    weft::interp::split_axis $interp_slews {2}
} -returnCodes error -result {interval 2 is not an interval of the axis 1 2 4}

tcltest::test interp-25 {split_axis fails on a negative interval} -body {
    weft::interp::split_axis $interp_slews {-1}
} -returnCodes error -result {interval -1 is not an interval of the axis 1 2 4}
