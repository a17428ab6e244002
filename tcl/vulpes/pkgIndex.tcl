package ifneeded vulpes_layout 1.0 [list source [file join $dir layout.tcl]]
package ifneeded vulpes_decl 1.0 [list source [file join $dir decl.tcl]]
