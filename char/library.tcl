# Assemble the Liberty library of one corner from cell groups.
#
#   tclsh char/library.tcl CORNER OUT.lib CELL.libcell...
#
# Library vulpes_shift_<corner lib suffix>, header after the kit's
# sg13g2_stdcell Liberty (units, thresholds, operating conditions) with
# the supplies as voltage_map: VDD the core, VDDH the 3.3 V rail. No date or host: the same cells give the
# same bytes. (@O stands for the brace that opens the library group.)

source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh char/library.tcl CORNER OUT.lib CELL.libcell..."
    exit 2
}
set cells [lassign $argv cname out]
set corner [bench::corner $cname]
set name vulpes_shift_[dict get $corner lib]
set vdd [dict get $corner vdd]; set temp [dict get $corner temp]

set head [string map [list @N $name @V $vdd @H [dict get $corner vddh] @T $temp @X [lindex $char::slews end] @O "{"] {library (@N) @O
  comment : "vulpes-shift cells, characterised with ngspice (char/char.tcl)";
  delay_model : table_lookup;
  technology (cmos);
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, @V);
  voltage_map (VDDH, @H);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : @X;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : @T;
  nom_voltage : @V;
  operating_conditions (@N) {
    process : 1;
    temperature : @T;
    voltage : @V;
  }
  default_operating_conditions : @N;}]

set text "$head\n[char::templates]\n"
foreach f $cells {
    if {![file readable $f]} { bench::fail "$f: cannot read the cell group" }
    set fh [open $f]; append text [read $fh]; close $fh
}
append text "}\n"
set tmp $out.tmp
set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
file rename -force $tmp $out
