# Liberty reader tests

source [file join [file dirname [info script]] testlib.tcl]
source [file join $::project_root char liberty.tcl]

set ::text {/* A small library:
   two templates and one cell */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  power_lut_template (energy_2x2) {
    index_1 ("0.3, 0.4");
    index_2 ("0.03, 0.04");
  }
  cell (inverter) {
    area : 1.25; /* um2 */
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("1, 2",
                  "3, 4");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("5, 6", "7, 8");
        }
      }
    }
  }
}
}

# Read a library from text; the result is the error message if it fails
proc read_text_library {text} {
    puts "reading [string length $text] characters"
    catch {liberty::read_library $text} result
    return $result
}

set ::library [read_text_library $::text]
set ::cell [liberty::single [liberty::find [lindex $::library 3] group cell inverter] small cell]
set ::output [liberty::single [liberty::find [lindex $::cell 3] group pin Y] inverter "pin (Y)"]

test nested {groups nest to the table, and a group keeps its line after a comment} {
    set timing [liberty::single [liberty::find [lindex $::output 3] group timing] Y timing]
    list [lindex $::library 2] [lindex $::cell 4] [liberty::attribute [lindex $::cell 3] area] \
        [liberty::attribute [lindex $::output 3] function] [liberty::attribute [lindex $timing 3] related_pin] \
        [lindex $timing 4]
} {small 14 1.25 !A A 19}

test complex {a complex attribute keeps every argument, quoted lists whole} {
    set timing [liberty::single [liberty::find [lindex $::output 3] group timing] Y timing]
    set table [liberty::single [liberty::find [lindex $timing 3] group cell_rise] Y cell_rise]
    list [lindex [liberty::find [lindex $::library 3] complex capacitive_load_unit] 0 2] \
        [lindex [liberty::find [lindex $table 3] complex values] 0 2]
} {{1 pf} {{1, 2} {3, 4}}}

test templates {a delay table takes its indexes from lu_table_template, a power table from power_lut_template} {
    set timing [liberty::single [liberty::find [lindex $::output 3] group timing] Y timing]
    set power [liberty::single [liberty::find [lindex $::output 3] group internal_power] Y internal_power]
    list [liberty::table $::library $timing cell_rise Y] [liberty::table $::library $power rise_power Y]
} {{{{1 2} {3 4}} {0.1 0.2} {0.01 0.02}} {{{5 6} {7 8}} {0.3 0.4} {0.03 0.04}}}

test errors {broken text fails with its line} {
    list [read_text_library [string range $::text 0 end-2]] \
        [read_text_library "$::text\n\}"] \
        [read_text_library [string map {{area : 1.25;} {area : 1.25 /;}} $::text]] \
        [read_text_library [string map {{"!A";} {"!A"}} $::text]]
} [list {line 3: group library (small) is not closed} "line 36: '\}' without a group" \
       {line 15: unreadable text '/; /* um2 */'} {line 18: attribute function has no value ended by ';'}]

finish
