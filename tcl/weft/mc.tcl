# Mismatch samples

namespace eval ::weft::mc {
    variable seeds {}
    for {set seed 1} {$seed <= 50} {incr seed} {
        lappend seeds $seed
    }
}

# Folder of one sample
proc ::weft::mc::sample_folder {folder seed} {
    return [file join $folder seed_$seed]
}

# Measure every cell at the middle point of its templates, with one seed
#
# Each cell is measured as the characteriser measures it, at the middle
# slew and load of its template alone. The benches carry the seed, which
# each run sets before its reset, so every run of the sample takes one
# draw of each device.
# A run or a measure that fails, and a cell that the characteriser would
# leave out, fail the sample with the seed named. Gives the sample.
proc ::weft::mc::sample {corner seed args} {
    set folder [file join $weft::char::root build mc $corner]
    set only {}
    set switch 1
    set commit ""
    foreach {option value} $args {
        switch -- $option {
            -folder {set folder $value}
            -cells {set only $value}
            -switch {set switch $value}
            -commit {set commit $value}
            default {error "sample: unknown option $option"}
        }
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "the seed [list $seed] is not a whole number from 1"
    }
    if {$switch ni {0 1}} {
        error "the mismatch switch [list $switch] is not 0 or 1"
    }
    set parts [weft::corners::parse $corner]
    if {![dict get $parts mismatch]} {
        error "corner $corner has no mismatch section: mismatch samples run at a corner such as GtKttmmTtVt"
    }
    dict set parts switch $switch
    dict set parts seed $seed
    set cells [weft::lib::selected $only]

    set run [sample_folder $folder $seed]
    file mkdir $run
    puts "mc $corner: seed $seed, MC_MM_SWITCH=$switch, [llength $cells] cells"
    set weft::char::session [weft::ngspice::open_session $run]
    set sample [dict create corner $corner seed $seed switch $switch commit $commit \
        section [dict get $parts process] temp [dict get $parts temp] vdd [dict get $parts vdd] cells {}]
    try {
        foreach cell $cells {
            if {[catch {weft::char::char_cell $cell $parts middle} measured]} {
                error "seed $seed: $measured"
            }
            if {[dict get $measured status] ne "ok"} {
                error "seed $seed: $cell: [join [dict get $measured problems] {; }]"
            }
            dict set sample cells $cell $measured
        }
    } finally {
        dict set sample commands [dict get $weft::char::session commands]
        weft::ngspice::close_session weft::char::session
    }
    weft::char::write_cache [file join $run sample.dict] $sample
    puts "mc $corner: wrote [file join $run sample.dict]"
    return $sample
}

# Read one sample, held to its seed, corner and cells
proc ::weft::mc::read_sample {folder seed corner cells} {
    set path [file join [sample_folder $folder $seed] sample.dict]
    if {![file readable $path]} {
        error "seed $seed: no sample $path"
    }
    set channel [open $path]
    set sample [read $channel]
    close $channel
    if {[catch {dict size $sample}]} {
        error "seed $seed: the sample $path is not readable"
    }
    foreach key {corner seed switch commit cells} {
        if {![dict exists $sample $key]} {
            error "seed $seed: the sample $path holds no $key"
        }
    }
    if {[dict get $sample seed] ne $seed || [dict get $sample corner] ne $corner} {
        error "seed $seed: the sample $path holds seed [dict get $sample seed] at [dict get $sample corner], not seed $seed at $corner"
    }
    foreach cell $cells {
        if {![dict exists $sample cells $cell]} {
            error "seed $seed: the sample $path holds no $cell"
        }
    }
    return $sample
}

# Read every sample of a set; they must share the switch and the commit
proc ::weft::mc::read_set {folder corner cells {seeds ""}} {
    if {$seeds eq ""} {
        set seeds $::weft::mc::seeds
    }
    set samples {}
    foreach seed $seeds {
        lappend samples [read_sample $folder $seed $corner $cells]
    }
    foreach key {switch commit} {
        set values [lsort -unique [lmap sample $samples {dict get $sample $key}]]
        if {[llength $values] != 1} {
            error "the samples in $folder differ in $key: [join $values {, }]"
        }
    }
    return $samples
}
