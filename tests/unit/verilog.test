# Liberty reader and Verilog models

set specify_lib [file join $::root tests cases liberty specify.lib]
set verilog_folder [file join $::root build unit verilog]
file delete -force $verilog_folder
file mkdir $verilog_folder

# Load the library description
proc verilog_library {} {
    weft::lib::clear
    uplevel #0 [list source [file join $::root char weft.tcl]]
}

# Model of weft_inv_1 from a Liberty text
proc verilog_model {text} {
    verilog_library
    return [weft::verilog::model weft_inv_1 GtKttTtVt [weft::libread::parse $text] test.lib]
}

# Text of a file
proc verilog_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Reader
tcltest::test verilog-1 {the reader finds groups, attributes and tables} -body {
    set library [weft::libread::read $specify_lib]
    set cell [weft::libread::group $library cell weft_inv_1]
    set timing [weft::libread::group [weft::libread::group $cell pin Y] timing]
    list [weft::libread::attribute $timing related_pin] \
        [weft::libread::table [weft::libread::group $timing cell_fall]]
} -result {A {index_1 {0.02 0.1} index_2 {0.002 0.01} values {{0.02 0.04} {0.06 0.1}}}}

tcltest::test verilog-2 {the reader refuses an unclosed group} -body {
    weft::libread::parse "library (x) \{ cell (a) \{ area : 1;"
} -returnCodes error -match glob -result {*group cell (a) is not closed*}

tcltest::test verilog-3 {the reader refuses a value that is not a number} -body {
    weft::libread::rows {"0.1, zero"} values
} -returnCodes error -result {values: 'zero' is not a number}

tcltest::test verilog-4 {the reader refuses a missing file} -body {
    weft::libread::read [file join $verilog_folder none.lib]
} -returnCodes error -match glob -result {cannot read the Liberty file *none.lib}

tcltest::test verilog-5 {the reader refuses text that is no library} -body {
    weft::libread::parse "cell (a) \{ area : 1; \}"
} -returnCodes error -result {the text holds no single library group}

tcltest::test verilog-6 {an attribute given twice is refused where one is wanted} -body {
    set group [dict get [weft::libread::parse "library (x) \{ area : 1; area : 2; \}"]]
    weft::libread::attribute $group area
} -returnCodes error -result {library (x) holds 2 attributes area, not one}

# Gate primitives
tcltest::test verilog-7 {functions map onto their gate primitives} -body {
    list [weft::verilog::primitive "!A" A] [weft::verilog::primitive "A" A] \
        [weft::verilog::primitive "!(A&B)" {A B}] [weft::verilog::primitive "!(A|B)" {A B}] \
        [weft::verilog::primitive "A^B" {A B}]
} -result {not buf nand nor xor}

tcltest::test verilog-8 {a function with no gate primitive is refused} -body {
    weft::verilog::primitive "A&!B" {A B}
} -returnCodes error -result {no Verilog gate primitive has the function 'A&!B' of inputs A B}

# Delays at the operating point, by hand: the point lies halfway in both axes,
# so each delay is the mean of its table's four corners
tcltest::test verilog-9 {the specify delays are the tables' values at 0.06 ns and 6 fF, rise first} -body {
    lassign [verilog_model [verilog_text $specify_lib]] text values
    list [lsearch -inline -regexp [split $text \n] {=>}] [lmap value $values {format %.6f $value}]
} -result {{        (A => Y) = (0.050, 0.055);} {0.050000 0.055000}}

tcltest::test verilog-10 {a model says what wrote it and from which Liberty} -body {
    lassign [verilog_model [verilog_text $specify_lib]] text
    lrange [split $text \n] 0 1
} -result {{// weft_inv_1 functional model with the delays of GtKttTtVt} {// Written by bin/weft verilog from test.lib}}

tcltest::test verilog-11 {an operating point outside a table's axes is refused} -body {
    verilog_model [string map {"0.02, 0.1" "0.07, 0.1"} [verilog_text $specify_lib]]
} -returnCodes error -match glob -result {*cell_rise: 0.06 lies outside index_1 (0.07 0.1)}

tcltest::test verilog-12 {a cell missing from the Liberty is refused} -body {
    verilog_model [string map {"cell (weft_inv_1)" "cell (weft_inv_9)"} [verilog_text $specify_lib]]
} -returnCodes error -result {test.lib holds no cell weft_inv_1}

tcltest::test verilog-13 {a missing delay table is refused} -body {
    verilog_model [string map {cell_fall cell_fell} [verilog_text $specify_lib]]
} -returnCodes error -match glob -result {*A->Y when '': timing (*) holds 0 groups cell_fall, not one}

# Comparison of a committed model with a fresh one
proc verilog_compare {committed} {
    lassign [verilog_model [verilog_text $::specify_lib]] fresh values
    return [weft::verilog::compare test.v $committed $fresh $values 0.001]
}

proc verilog_delays {rise fall} {
    lassign [verilog_model [verilog_text $::specify_lib]] fresh
    return [string map [list "(0.050, 0.055)" "($rise, $fall)"] $fresh]
}

tcltest::test verilog-14 {a fresh model agrees with itself} -body {
    verilog_compare [verilog_delays 0.050 0.055]
} -result {}

tcltest::test verilog-15 {delays 0.9 ps from the tables pass, on either edge and in either direction} -body {
    list [verilog_compare [verilog_delays 0.0509 0.0541]] [verilog_compare [verilog_delays 0.0491 0.0559]]
} -result {{} {}}

tcltest::test verilog-16 {a rise delay 1.1 ps from its table fails} -body {
    verilog_compare [verilog_delays 0.0511 0.055]
} -match glob -result {{test.v line 25: the rise delay 0.0511 ns is 1.10 ps from the table's 0.05000 ns}}

tcltest::test verilog-17 {a fall delay 1.1 ps below its table fails} -body {
    verilog_compare [verilog_delays 0.050 0.0539]
} -match glob -result {{test.v line 25: the fall delay 0.0539 ns is -1.10 ps from the table's 0.05500 ns}}

tcltest::test verilog-18 {exchanged rise and fall delays fail} -body {
    llength [verilog_compare [verilog_delays 0.055 0.050]]
} -result 2

tcltest::test verilog-19 {a garbled delay fails} -body {
    verilog_compare [verilog_delays 0.050 fast]
} -result {{test.v line 25: the fall delay 'fast' is not a number}}

tcltest::test verilog-20 {a missing specify path fails} -body {
    verilog_compare [regsub {\n[^\n]*=>[^\n]*} [verilog_delays 0.050 0.055] ""]
} -match glob -result {{test.v line 25: expected a path like '(A => Y) = (0.050, 0.055);', found 'endspecify'}}

tcltest::test verilog-21 {a changed gate fails} -body {
    verilog_compare [string map {"not gate_y" "buf gate_y"} [verilog_delays 0.050 0.055]]
} -result {{test.v line 21: expected '    not gate_y (Y, A);', found '    buf gate_y (Y, A);'}}

tcltest::test verilog-22 {the check fails on a missing model and passes on written ones} -body {
    verilog_library
    set weft::lib::order weft_inv_1
    set folder [file join $verilog_folder root]
    file delete -force $folder
    catch {weft::verilog::check $folder GtKttTtVt $specify_lib} missing
    weft::verilog::write $folder GtKttTtVt $specify_lib
    list [string match "*weft_inv_1.v: missing*" $missing] [weft::verilog::check $folder GtKttTtVt $specify_lib]
} -result {1 1}
