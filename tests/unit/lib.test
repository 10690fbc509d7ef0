# Library description tests

# Start from an empty library, since the runner shares one interpreter
weft::lib::clear

# Define the templates and cells that most tests use
proc lib_setup {} {
    weft::lib::clear
    define_template -type delay -index_1 {0.01 0.1 1.0} -index_2 {0.001 0.01} delay_t
    define_template -type power -index_1 {0.01 0.1 1.0} -index_2 {0.001 0.01} power_t
    define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "!A"} \
        -delay delay_t -power power_t inv
    define_cell -input {A} -output {Y} -pinlist {A Y VPWR VGND VPB VNB} -function {Y "A"} \
        -delay delay_t -power power_t buf
    define_cell -input {A B} -output {Y} -pinlist {A B Y VPWR VGND VPB VNB} -function {Y "!(A&B)"} \
        -delay delay_t -power power_t nand2
    define_cell -input {A B} -output {Y} -pinlist {A B Y VPWR VGND VPB VNB} -function {Y "A^B"} \
        -delay delay_t -power power_t xor2
}

# Templates
tcltest::test lib-1 {define_template stores its type and axes} -body {
    lib_setup
    dict get $weft::lib::templates delay_t
} -result {type delay index_1 {0.01 0.1 1.0} index_2 {0.001 0.01}}

tcltest::test lib-2 {define_template fails on an unknown option} -body {
    define_template -type delay -index_1 {0.01 0.1} -index_2 {0.001 0.01} -colour red bad_t
} -returnCodes error -match glob -result {define_template bad_t: unknown option -colour *}

tcltest::test lib-3 {define_template fails without -index_2} -body {
    define_template -type delay -index_1 {0.01 0.1} bad_t
} -returnCodes error -result {define_template bad_t: -index_2 is required}

tcltest::test lib-4 {define_template fails on an odd option count} -body {
    define_template -type delay -index_1 {0.01 0.1} -index_2 {0.001 0.01}
} -returnCodes error -result {define_template: options come in pairs and the name comes last}

tcltest::test lib-5 {define_template fails on a type other than delay or power} -body {
    define_template -type noise -index_1 {0.01 0.1} -index_2 {0.001 0.01} bad_t
} -returnCodes error -result {define_template bad_t: -type is delay or power}

tcltest::test lib-6 {define_template fails on an axis that falls} -body {
    define_template -type delay -index_1 {0.1 0.01} -index_2 {0.001 0.01} bad_t
} -returnCodes error -result {define_template bad_t -index_1 must rise through positive numbers: 0.1 0.01}

tcltest::test lib-7 {define_template fails on an axis that repeats a value} -body {
    define_template -type delay -index_1 {0.01 0.1} -index_2 {0.001 0.01 0.01} bad_t
} -returnCodes error -result {define_template bad_t -index_2 must rise through positive numbers: 0.001 0.01 0.01}

tcltest::test lib-8 {define_template fails on an axis that holds a non-number} -body {
    define_template -type delay -index_1 {0.01 fast} -index_2 {0.001 0.01} bad_t
} -returnCodes error -result {define_template bad_t -index_1 must rise through positive numbers: 0.01 fast}

tcltest::test lib-9 {define_template fails on an axis that starts at zero} -body {
    define_template -type delay -index_1 {0.01 0.1} -index_2 {0 0.01} bad_t
} -returnCodes error -result {define_template bad_t -index_2 must rise through positive numbers: 0 0.01}

tcltest::test lib-9b {define_template fails on an interval too short to split at six digits} -body {
    define_template -type delay -index_1 {0.01 0.1} -index_2 {0.001 0.00100001 0.01} bad_t
} -returnCodes error -result {define_template bad_t -index_2: the interval 0.001 to 0.00100001 is too short to split at six digits}

tcltest::test lib-9c {define_template takes an interval just long enough to split at six digits} -body {
    define_template -type delay -index_1 {0.01 0.1} -index_2 {0.001 0.00100002 0.01} good_t
} -result good_t

tcltest::test lib-10 {define_template fails on an axis of one value} -body {
    define_template -type delay -index_1 {0.01} -index_2 {0.001 0.01} bad_t
} -returnCodes error -result {define_template bad_t -index_1 needs two values at least}

tcltest::test lib-11 {a failed template is not stored} -body {
    dict exists $weft::lib::templates bad_t
} -result 0

# Cells
tcltest::test lib-12 {define_cell stores the cell with no arcs yet} -body {
    lib_setup
    set cell [dict get $weft::lib::cells nand2]
    list [dict get $cell input] [dict get $cell output] [dict get $cell function] [dict get $cell arcs]
} -result {{A B} Y {Y "!(A&B)"} {}}

tcltest::test lib-13 {define_cell fails on an undefined template} -body {
    define_cell -input {A} -output {Y} -pinlist {A Y} -function {Y "!A"} \
        -delay delay_missing -power power_t bad
} -returnCodes error -result {define_cell bad: no template delay_missing}

tcltest::test lib-14 {define_cell fails on an output missing from -pinlist} -body {
    define_cell -input {A} -output {Y} -pinlist {A VPWR VGND} -function {Y "!A"} \
        -delay delay_t -power power_t bad
} -returnCodes error -result {define_cell bad: pin Y is not in -pinlist}

tcltest::test lib-15 {define_cell fails on an input missing from -pinlist} -body {
    define_cell -input {A B} -output {Y} -pinlist {A Y} -function {Y "!(A&B)"} \
        -delay delay_t -power power_t bad
} -returnCodes error -result {define_cell bad: pin B is not in -pinlist}

tcltest::test lib-16 {define_cell fails on a function that names an unknown pin} -body {
    define_cell -input {A} -output {Y} -pinlist {A Y} -function {Y "!(A&C)"} \
        -delay delay_t -power power_t bad
} -returnCodes error -result {define_cell bad: function '!(A&C)' names C, which has no level}

tcltest::test lib-17 {define_cell fails on a function of a pin that is not an output} -body {
    define_cell -input {A} -output {Y} -pinlist {A Y Z} -function {Y "!A" Z "A"} \
        -delay delay_t -power power_t bad
} -returnCodes error -result {define_cell bad: function of Z, which is not an output}

tcltest::test lib-18 {define_cell fails on an output without a function} -body {
    define_cell -input {A} -output {Y Z} -pinlist {A Y Z} -function {Y "!A"} \
        -delay delay_t -power power_t bad
} -returnCodes error -result {define_cell bad: output Z has no function}

tcltest::test lib-19 {define_cell fails on a cell defined twice} -body {
    define_cell -input {A} -output {Y} -pinlist {A Y} -function {Y "!A"} \
        -delay delay_t -power power_t inv
} -returnCodes error -result {define_cell inv: defined twice}

tcltest::test lib-20 {define_cell fails on an unknown option} -body {
    define_cell -input {A} -output {Y} -pinlist {A Y} -function {Y "!A"} \
        -delay delay_t -power power_t -drive 2 bad
} -returnCodes error -match glob -result {define_cell bad: unknown option -drive *}

tcltest::test lib-21 {define_cell fails without -function} -body {
    define_cell -input {A} -output {Y} -pinlist {A Y} -delay delay_t -power power_t bad
} -returnCodes error -result {define_cell bad: -function is required}

tcltest::test lib-22 {define_cell fails on an odd option count} -body {
    define_cell -input {A} -output {Y} -pinlist {A Y} -function {Y "!A"} -delay delay_t -power power_t
} -returnCodes error -result {define_cell: options come in pairs and the name comes last}

tcltest::test lib-23 {failed cells are not stored} -body {
    weft::lib::selected
} -result {inv buf nand2 xor2}

# Timing sense from the function
proc lib_sense {cell index} {
    return [dict get [lindex [dict get $weft::lib::cells $cell arcs] $index] sense]
}

tcltest::test lib-24 {an inverter arc is negative_unate} -body {
    lib_setup
    define_arc -type combinational -related_pin A -pin Y inv
    lib_sense inv 0
} -result negative_unate

tcltest::test lib-25 {a buffer arc is positive_unate} -body {
    define_arc -type combinational -related_pin A -pin Y buf
    lib_sense buf 0
} -result positive_unate

tcltest::test lib-26 {a NAND2 arc from A with -when B is negative_unate and holds B high} -body {
    define_arc -type combinational -related_pin A -pin Y -when "B" nand2
    set arc [lindex [dict get $weft::lib::cells nand2 arcs] 0]
    list [dict get $arc sense] [dict get $arc levels]
} -result {negative_unate {B 1}}

tcltest::test lib-27 {an XOR2 arc from A is positive_unate with B low and negative_unate with B high} -body {
    define_arc -type combinational -related_pin A -pin Y -when "!B" xor2
    define_arc -type combinational -related_pin A -pin Y -when "B" xor2
    list [lib_sense xor2 0] [lib_sense xor2 1]
} -result {positive_unate negative_unate}

# Arc errors
tcltest::test lib-28 {define_arc fails on an unknown cell} -body {
    define_arc -type combinational -related_pin A -pin Y nand3
} -returnCodes error -result {define_arc: no cell nand3}

tcltest::test lib-29 {define_arc fails on a related pin that is not an input} -body {
    define_arc -type combinational -related_pin C -pin Y -when "B" nand2
} -returnCodes error -result {define_arc nand2: related pin C is not an input}

tcltest::test lib-30 {define_arc fails on a pin that is not an output} -body {
    define_arc -type combinational -related_pin A -pin Z -when "B" nand2
} -returnCodes error -result {define_arc nand2: pin Z is not an output}

tcltest::test lib-31 {define_arc fails on a -when that names the related pin} -body {
    define_arc -type combinational -related_pin A -pin Y -when "A&B" nand2
} -returnCodes error -result {define_arc nand2: when A&B names the related pin A}

tcltest::test lib-32 {define_arc without -when takes the one side state that sensitises the arc, which is defined already} -body {
    define_arc -type combinational -related_pin A -pin Y nand2
} -returnCodes error -result {define_arc nand2: the combinational arc from A to Y when '' is defined twice (as when 'B')}

tcltest::test lib-33 {define_arc fails on an output that does not follow the related pin} -body {
    define_arc -type combinational -related_pin A -pin Y -when "!B" nand2
} -returnCodes error -result {define_arc nand2: Y does not make a combinational rise from A when '!B'}

tcltest::test lib-34 {define_arc fails on a -when that names an unknown pin} -body {
    define_arc -type combinational -related_pin A -pin Y -when "C" nand2
} -returnCodes error -result {define_arc nand2: when 'C': 'C' is not an input or its negation}

tcltest::test lib-35 {define_arc fails on a -when that sets a pin twice} -body {
    define_arc -type combinational -related_pin A -pin Y -when "B&!B" nand2
} -returnCodes error -result {define_arc nand2: when 'B&!B' names B twice}

tcltest::test lib-36 {define_arc fails on an arc type that is not built} -body {
    define_arc -type setup_rising -related_pin A -pin Y -when "B" nand2
} -returnCodes error -result {define_arc nand2: arc type setup_rising is not built yet}

tcltest::test lib-36a {define_arc fails on a three-state arc to an output without three_state} -body {
    define_arc -type three_state_disable -related_pin A -pin Y -when "B" nand2
} -returnCodes error -result {define_arc nand2: three_state_disable arc to Y, which has no three_state}

tcltest::test lib-37 {define_arc fails without -pin} -body {
    define_arc -type combinational -related_pin A nand2
} -returnCodes error -result {define_arc nand2: -pin is required}

tcltest::test lib-38 {failed arcs are not stored} -body {
    llength [dict get $weft::lib::cells nand2 arcs]
} -result 1

# Leakage states
tcltest::test lib-39 {define_leakage stores the levels of every input} -body {
    define_leakage -when "!A&B" nand2
    define_leakage -when "A & !B" nand2
    dict get $weft::lib::cells nand2 leakage
} -result {{when !A&B levels {A 0 B 1}} {when {A & !B} levels {A 1 B 0}}}

tcltest::test lib-40 {define_leakage fails on a state that leaves an input without a level} -body {
    define_leakage -when "A" nand2
} -returnCodes error -result {define_leakage nand2: when A must give every input a level}

tcltest::test lib-41 {define_leakage fails on an unknown cell} -body {
    define_leakage -when "A" nand3
} -returnCodes error -result {define_leakage: no cell nand3}

tcltest::test lib-42 {define_leakage fails on a state that names an unknown pin} -body {
    define_leakage -when "A&C" nand2
} -returnCodes error -result {define_leakage nand2: when 'A&C': 'C' is not an input or its negation}

tcltest::test lib-43 {define_leakage fails without -when} -body {
    define_leakage nand2
} -returnCodes error -result {define_leakage nand2: -when is required}

# Function values
proc lib_truth {function} {
    set result {}
    foreach a {0 1} {
        foreach b {0 1} {
            lappend result [weft::lib::evaluate $function [dict create A $a B $b]]
        }
    }
    return $result
}

tcltest::test lib-44 {evaluate NAND2 over AB = 00 01 10 11} -body {
    list [lib_truth "!(A&B)"] [lib_truth "!(A*B)"]
} -result {{1 1 1 0} {1 1 1 0}}

tcltest::test lib-45 {evaluate NOR2 over AB = 00 01 10 11} -body {
    list [lib_truth "!(A|B)"] [lib_truth "!(A+B)"]
} -result {{1 0 0 0} {1 0 0 0}}

tcltest::test lib-46 {evaluate XOR2 over AB = 00 01 10 11} -body {
    list [lib_truth "A^B"] [lib_truth "(A&!B)|(!A&B)"]
} -result {{0 1 1 0} {0 1 1 0}}

tcltest::test lib-47 {evaluate fails on a dangling operator} -body {
    weft::lib::evaluate "A&" {A 1 B 0}
} -returnCodes error -result {function 'A&' does not parse}

tcltest::test lib-48 {evaluate fails on an open bracket} -body {
    weft::lib::evaluate "!(A|B" {A 1 B 0}
} -returnCodes error -result {function '!(A|B' does not parse}

tcltest::test lib-49 {evaluate fails on a character it cannot read} -body {
    weft::lib::evaluate {A&[exit]} {A 1 B 0}
} -returnCodes error -result {function 'A&[exit]': cannot read '['}

tcltest::test lib-50 {evaluate fails on a pin without a level} -body {
    weft::lib::evaluate "A&C" {A 1 B 0}
} -returnCodes error -result {function 'A&C' names C, which has no level}

tcltest::test lib-51 {evaluate fails on an empty function} -body {
    weft::lib::evaluate "" {A 1 B 0}
} -returnCodes error -result {function '' does not parse}

# Selection
tcltest::test lib-52 {selected keeps the definition order} -body {
    lib_setup
    list [weft::lib::selected] [weft::lib::selected {xor2 inv}] [weft::lib::selected {nand2}]
} -result {{inv buf nand2 xor2} {inv xor2} nand2}

tcltest::test lib-53 {selected fails on an unknown cell} -body {
    weft::lib::selected {inv nor2}
} -returnCodes error -result {no cell nor2 is defined}

tcltest::test lib-54 {selected fails on an empty library} -body {
    weft::lib::clear
    weft::lib::selected
} -returnCodes error -result {no cell is defined}

# Library names
tcltest::test lib-69 {a library is named weft until define_library names it, and clear names it weft again} -body {
    weft::lib::clear
    set first $weft::lib::library
    define_library kit
    set named $weft::lib::library
    weft::lib::clear
    list $first $named $weft::lib::library
} -result {weft kit weft}

tcltest::test lib-70 {a library name with capitals or a double underscore is refused} -body {
    weft::lib::clear
    list [catch {define_library Kit} first] $first [catch {define_library kit__x} second] $second $weft::lib::library
} -result {1 {define_library: the name 'Kit' is not lower-case letters, digits and single underscores} 1 {define_library: the name 'kit__x' is not lower-case letters, digits and single underscores} weft}

tcltest::test lib-71 {a library named after its first cell is refused} -body {
    lib_setup
    define_library kit
} -returnCodes error -result {define_library kit: name the library before its first cell}

# Leave an empty library for the next file
weft::lib::clear

rename lib_setup {}
rename lib_sense {}
rename lib_truth {}

# Side states and three-state arcs
proc lib_three_state {} {
    weft::lib::clear
    define_template -type delay -index_1 {0.01 0.1} -index_2 {0.004 0.04} delay_z
    define_template -type power -index_1 {0.01 0.1} -index_2 {0.004 0.04} power_z
    define_cell -input {A TE_B} -output {Z} -pinlist {A TE_B Z VPWR VGND VPB VNB} -function {Z "A"} \
        -three_state {Z "TE_B"} -delay delay_z -power power_z ebufn
    define_cell -input {A B C} -output {Y} -pinlist {A B C Y VPWR VGND VPB VNB} -function {Y "!(A&(B|C))"} \
        -delay delay_z -power power_z aoi
}

# Edges of an arc as input edge and side levels
proc lib_edges {cell index} {
    set arc [lindex [dict get $weft::lib::cells $cell arcs] $index]
    set result [list [dict get $arc type] [dict get $arc sense]]
    foreach edge {rise fall} {
        lappend result $edge [dict get $arc edges $edge input_edge] [dict get $arc edges $edge levels]
    }
    return $result
}

tcltest::test lib-60 {a three-state buffer's data arc holds the enable low} -body {
    lib_three_state
    define_arc -type combinational -related_pin A -pin Z ebufn
    lib_edges ebufn 0
} -result {combinational positive_unate rise rise {TE_B 0} fall fall {TE_B 0}}

tcltest::test lib-61 {the enable arc is negative_unate, on the falling TE_B, with A at the level Z goes to} -body {
    define_arc -type three_state_enable -related_pin TE_B -pin Z ebufn
    lib_edges ebufn 1
} -result {three_state_enable negative_unate rise fall {A 1} fall fall {A 0}}

tcltest::test lib-62 {the disable arc is positive_unate, on the rising TE_B, and its rise leaves 0} -body {
    define_arc -type three_state_disable -related_pin TE_B -pin Z ebufn
    list [lib_edges ebufn 2] [weft::lib::arc_key [lindex [dict get $weft::lib::cells ebufn arcs] 2] fall]
} -result {{three_state_disable positive_unate rise rise {A 0} fall rise {A 1}} {TE_B Z {} fall three_state_disable}}

tcltest::test lib-63 {a three-state arc from a pin that does not enable the output fails} -body {
    define_arc -type three_state_enable -related_pin A -pin Z ebufn
} -returnCodes error -result {define_arc ebufn: Z does not make a three_state_enable rise from A when ''}

tcltest::test lib-64 {a data arc from the enable pin fails} -body {
    define_arc -type combinational -related_pin TE_B -pin Z ebufn
} -returnCodes error -result {define_arc ebufn: Z does not make a combinational rise from TE_B when ''}

tcltest::test lib-65 {a when that leaves several side states open is refused, naming the count} -body {
    define_arc -type combinational -related_pin A -pin Y aoi
} -returnCodes error -result {define_arc aoi: when '' allows 3 side states for the rise of Y from A; name one, since taking the slowest of several is not built yet}

tcltest::test lib-66 {a when that names one of several side states is taken, and the same arc again is refused} -body {
    define_arc -type combinational -related_pin A -pin Y -when "B&!C" aoi
    set first [lib_edges aoi 0]
    catch {define_arc -type combinational -related_pin A -pin Y -when "B&!C" aoi} again
    list $first $again
} -result {{combinational negative_unate rise fall {B 1 C 0} fall rise {B 1 C 0}} {define_arc aoi: the combinational arc from A to Y when 'B&!C' is defined twice (as when 'B&!C')}}

tcltest::test lib-67 {a three_state on an input is refused} -body {
    define_cell -input {A TE_B} -output {Z} -pinlist {A TE_B Z VPWR VGND VPB VNB} -function {Z "A"} \
        -three_state {A "TE_B"} -delay delay_z -power power_z ebufn_bad
} -returnCodes error -result {define_cell ebufn_bad: three_state of A, which is not an output}

tcltest::test lib-68 {a three_state naming an unknown pin is refused} -body {
    define_cell -input {A TE_B} -output {Z} -pinlist {A TE_B Z VPWR VGND VPB VNB} -function {Z "A"} \
        -three_state {Z "EN"} -delay delay_z -power power_z ebufn_bad
} -returnCodes error -result {define_cell ebufn_bad: three_state of Z: function 'EN' names EN, which has no level}
