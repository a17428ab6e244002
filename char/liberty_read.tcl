# A small Liberty reader: enough for the figures of one cell and for the
# checks of our own files.
#   liberty::parse TEXT ?FILE?  -> group {type args attrs groups}
#   liberty::cell_text FILE CELL -> the text of "cell (CELL) { ... }"
# attrs is a list of {name value} (simple "name : value ;" or complex
# "name (a, b) ;"; values with quotes stripped); groups a list of groups.
# A malformed file stops with FILE:LINE.

namespace eval liberty {}

proc liberty::fail {file line msg} {
    puts stderr "$file:$line: $msg"
    exit 2
}

# Tokens: {kind text line}, kind one of word string punct
proc liberty::tokens {text file} {
    set out {}
    set line 1
    set i 0
    set n [string length $text]
    while {$i < $n} {
        set c [string index $text $i]
        if {$c eq "\n"} { incr line; incr i; continue }
        if {[string is space $c] || $c eq "\\"} { incr i; continue }
        if {[string range $text $i [expr {$i + 1}]] eq "/*"} {
            set e [string first "*/" $text [expr {$i + 2}]]
            if {$e < 0} { fail $file $line "unterminated comment" }
            incr line [regexp -all \n [string range $text $i $e]]
            set i [expr {$e + 2}]
            continue
        }
        if {$c eq "\""} {
            set e [string first "\"" $text [expr {$i + 1}]]
            if {$e < 0} { fail $file $line "unterminated string" }
            set s [string range $text [expr {$i + 1}] [expr {$e - 1}]]
            lappend out [list string [string map {"\\\n" ""} $s] $line]
            incr line [regexp -all \n $s]
            set i [expr {$e + 1}]
            continue
        }
        if {[string first $c "(){}:;,"] >= 0} {
            lappend out [list punct $c $line]
            incr i
            continue
        }
        if {![regexp -start $i {\A[^\s(){}:;,"\\]+} $text w]} { fail $file $line "unexpected '$c'" }
        lappend out [list word $w $line]
        incr i [string length $w]
    }
    return $out
}

proc liberty::parse {text {file -}} {
    variable toks [tokens $text $file]
    variable pos 0
    variable fname $file
    set g [statement]
    if {[lindex $g 0] ne "group"} { fail $file 1 "no group at the top" }
    return [lindex $g 1]
}

proc liberty::peek {} {
    variable toks; variable pos
    lindex $toks $pos
}

proc liberty::next {} {
    variable toks; variable pos; variable fname
    if {$pos >= [llength $toks]} { fail $fname [lindex $toks end 2] "unexpected end of file" }
    set t [lindex $toks $pos]
    incr pos
    return $t
}

# One statement: {attr name value} or {group {type args attrs groups}}
proc liberty::statement {} {
    variable fname
    set t [next]
    if {[lindex $t 0] ne "word"} { fail $fname [lindex $t 2] "expected a name, found '[lindex $t 1]'" }
    set name [lindex $t 1]
    set t [next]
    switch -- [lindex $t 1] {
        : {
            set v [next]
            set value [lindex $v 1]
            # a value may run over several words (e.g. an expression)
            while {[lindex [peek] 1] ne ";" && [lindex [peek] 1] ne "\}"} { append value " " [lindex [next] 1] }
            if {[lindex [peek] 1] eq ";"} { next }
            return [list attr $name $value]
        }
        ( {
            set args {}
            while {[lindex [peek] 1] ne ")"} {
                set a [next]
                if {[lindex $a 1] ne ","} { lappend args [lindex $a 1] }
            }
            next
            if {[lindex [peek] 1] eq "\{"} {
                next
                set attrs {}; set groups {}
                while {[lindex [peek] 1] ne "\}"} {
                    set s [statement]
                    if {[lindex $s 0] eq "attr"} {
                        lappend attrs [lrange $s 1 2]
                    } else {
                        lappend groups [lindex $s 1]
                    }
                }
                next
                return [list group [list $name $args $attrs $groups]]
            }
            if {[lindex [peek] 1] eq ";"} { next }
            return [list attr $name $args]
        }
        default { fail $fname [lindex $t 2] "expected ':' or '(' after $name" }
    }
}

# The text of the group "cell (CELL)" in FILE (found by brace matching)
proc liberty::cell_text {file cell} {
    if {![file readable $file]} { puts stderr "$file: cannot read"; exit 2 }
    set fh [open $file]; set text [read $fh]; close $fh
    if {![regexp -indices "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text m]} {
        puts stderr "$file: no cell $cell"; exit 2
    }
    set depth 0
    set n [string length $text]
    for {set i [lindex $m 1]} {$i < $n} {incr i} {
        switch -- [string index $text $i] {
            "\{" { incr depth }
            "\}" { if {[incr depth -1] == 0} { return [string range $text [lindex $m 0] $i] } }
        }
    }
    puts stderr "$file: cell $cell is not closed"; exit 2
}

# Accessors
proc liberty::attr {g name {default ""}} {
    foreach a [lindex $g 2] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return $default
}
proc liberty::groups {g type} {
    set out {}
    foreach s [lindex $g 3] { if {[lindex $s 0] eq $type} { lappend out $s } }
    return $out
}
proc liberty::group {g type arg} {
    foreach s [groups $g $type] { if {[lindex $s 1 0] eq $arg} { return $s } }
    return ""
}
# A table group as {index_1 index_2 rows}; values strings split on commas
proc liberty::table {g} {
    set i1 {}; set i2 {}; set rows {}
    foreach a [lindex $g 2] {
        lassign $a n v
        switch $n {
            index_1 { set i1 [split [string map {" " ""} [lindex $v 0]] ,] }
            index_2 { set i2 [split [string map {" " ""} [lindex $v 0]] ,] }
            values { foreach r $v { lappend rows [split [string map {" " ""} $r] ,] } }
        }
    }
    list $i1 $i2 $rows
}
