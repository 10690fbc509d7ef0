# Liberty reader

namespace eval ::weft::libread {}

# Read a Liberty file into its library group
proc ::weft::libread::read {path} {
    if {![file readable $path]} {
        error "cannot read the Liberty file $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    if {[catch {parse $text} library]} {
        error "$path: $library"
    }
    return $library
}

# Groups of a Liberty text, as dicts of type, args, attributes and groups
#
# Attributes are kept as a list of name and value pairs, because Liberty lets
# a complex attribute repeat within a group.
proc ::weft::libread::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+} $text]
    set position 0
    set groups [statements $tokens position]
    if {$position < [llength $tokens]} {
        error "unexpected '[lindex $tokens $position]' after the last group"
    }
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        error "the text holds no single library group"
    }
    return [lindex $groups 0]
}

# Statements up to a closing brace or the end, as groups and attributes
proc ::weft::libread::statements {tokens positionName {attributesName ""}} {
    upvar 1 $positionName position
    if {$attributesName ne ""} {
        upvar 1 $attributesName attributes
    }
    set groups {}
    set count [llength $tokens]
    while {$position < $count && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        if {[regexp {^[(){};:,"]} $name]} {
            error "expected a name, found '$name' (token $position)"
        }
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value [lindex $tokens $position]
            if {$position >= $count || [regexp {^[(){};:,]$} $value]} {
                error "attribute $name has no value"
            }
            incr position
            lappend attributes [list $name [unquote $value]]
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
        } elseif {$next eq "("} {
            incr position
            set arguments [arguments $tokens position $name]
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                set inner {}
                set children [statements $tokens position inner]
                if {[lindex $tokens $position] ne "\}"} {
                    error "group $name ([join $arguments {, }]) is not closed"
                }
                incr position
                lappend groups [dict create type $name args $arguments attributes $inner groups $children]
            } else {
                lappend attributes [list $name $arguments]
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
            }
        } else {
            error "expected ':' or '(' after $name, found '$next'"
        }
    }
    return $groups
}

# Arguments between parentheses, the opening one already taken
proc ::weft::libread::arguments {tokens positionName name} {
    upvar 1 $positionName position
    set result {}
    set expect value
    while {1} {
        set token [lindex $tokens $position]
        incr position
        if {$position > [llength $tokens]} {
            error "$name ( is not closed"
        }
        if {$token eq ")"} {
            return $result
        }
        if {$token eq ","} {
            if {$expect eq "value"} {
                error "$name: empty argument"
            }
            set expect value
            continue
        }
        if {[regexp {^[(){};:]$} $token]} {
            error "$name: unexpected '$token' among its arguments"
        }
        lappend result [unquote $token]
        set expect separator
    }
}

# Text of a token without its quotes
proc ::weft::libread::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Child groups of a type, and of a name where one is given
proc ::weft::libread::groups {group type {name ""}} {
    set result {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [lindex [dict get $child args] 0] eq $name)} {
            lappend result $child
        }
    }
    return $result
}

# The one child group of a type and name
proc ::weft::libread::group {group type {name ""}} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        error "[describe $group] holds [llength $found] groups $type[expr {$name eq "" ? "" : " ($name)"}], not one"
    }
    return [lindex $found 0]
}

# Value of an attribute, which must be present once
proc ::weft::libread::attribute {group name} {
    set values {}
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $name} {
            lappend values [lindex $pair 1]
        }
    }
    if {[llength $values] != 1} {
        error "[describe $group] holds [llength $values] attributes $name, not one"
    }
    return [lindex $values 0]
}

# Whether a group holds an attribute
proc ::weft::libread::has {group name} {
    foreach pair [dict get $group attributes] {
        if {[lindex $pair 0] eq $name} {
            return 1
        }
    }
    return 0
}

# Numbers of a complex attribute's quoted lists, one list per argument
proc ::weft::libread::rows {arguments what} {
    set result {}
    foreach argument $arguments {
        set row {}
        foreach value [split $argument ,] {
            set value [string trim $value]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$what: '$value' is not a number"
            }
            lappend row [expr {double($value)}]
        }
        lappend result $row
    }
    return $result
}

# Axes and values of a table group
proc ::weft::libread::table {group} {
    set result [dict create]
    foreach axis {index_1 index_2 index_3} {
        if {[has $group $axis]} {
            dict set result $axis [lindex [rows [attribute $group $axis] "[describe $group] $axis"] 0]
        }
    }
    dict set result values [rows [attribute $group values] "[describe $group] values"]
    return $result
}

# Short name of a group for messages
proc ::weft::libread::describe {group} {
    return "[dict get $group type] ([join [dict get $group args] {, }])"
}
