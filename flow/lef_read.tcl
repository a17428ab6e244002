# Read one MACRO of a LEF file, for the tools that need its size and pins
# (char/cell_lib.tcl, doc/datasheet.tcl, tests/lef_openroad.tcl).
#   source flow/lef_read.tcl
#   lef::macro FILE CELL  -> dict w h pins {{NAME DIRECTION USE}...} body TEXT
#   lef::site FILE NAME   -> {W H} of SITE NAME
# A missing file, macro or size is an error naming the file.

namespace eval lef {}

proc lef::text {file} {
    if {![file readable $file]} { error "$file: cannot read the LEF" }
    set fh [open $file]; set t [read $fh]; close $fh
    return "\n$t"
}

proc lef::size {file what body} {
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> w h]
            || ![string is double -strict $w] || ![string is double -strict $h]} {
        error "$file: $what has no SIZE W BY H"
    }
    return [list $w $h]
}

proc lef::macro {file cell} {
    if {![regexp "\nMACRO $cell\\s*\n(.*?)\nEND $cell\\s*(\n|$)" [text $file] -> body]} {
        error "$file: no MACRO $cell"
    }
    lassign [size $file "MACRO $cell" "\n$body"] w h
    set pins {}
    foreach {- name pbody} [regexp -all -inline {\n\s*PIN\s+(\S+)[ \t]*\n(.*?)\n\s*END\s+\1[ \t]*(?=\n)} "\n$body\n"] {
        set dir ?; set use SIGNAL
        regexp {DIRECTION\s+(\S+)\s*;} $pbody -> dir
        regexp {USE\s+(\S+)\s*;} $pbody -> use
        lappend pins [list $name $dir $use]
    }
    return [dict create w $w h $h pins $pins body $body]
}

proc lef::site {file name} {
    if {![regexp "\nSITE $name\\s*\n(.*?)\nEND $name\\s*(\n|$)" [text $file] -> body]} {
        error "$file: no SITE $name"
    }
    return [size $file "SITE $name" "\n$body"]
}
