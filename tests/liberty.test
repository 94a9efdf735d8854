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


# Bilinear lookup on a hand-worked table: 10 + 100 x + 1000 y at x 0.1, 0.3 and y 0.01, 0.03

set ::plane [list {{30 50} {50 70}} {0.1 0.3} {0.01 0.03}]

test interpolate-corner {a grid point gives its entry} {
    liberty::interpolate $::plane 0.3 0.03 plane
} 70.0

test interpolate-middle {the middle gives 10 + 100 * 0.2 + 1000 * 0.02 = 50} {
    format %.6f [liberty::interpolate $::plane 0.2 0.02 plane]
} 50.000000

test interpolate-unequal {a point off the middle weighs each side: 10 + 15 + 25 = 50} {
    format %.6f [liberty::interpolate $::plane 0.15 0.025 plane]
} 50.000000

test interpolate-axes {the first index is the row, the second the column} {
    set table [list {{0 1} {100 101}} {0 1} {0 1}]
    list [liberty::interpolate $table 0.5 0 t] [liberty::interpolate $table 0 0.5 t]
} {50.0 0.5}

test interpolate-below {a point just under the first index fails} {
    list [catch {liberty::interpolate $::plane 0.0999 0.02 plane} message] $message
} {1 {plane index_1: 0.0999 lies outside 0.1 to 0.3}}

test interpolate-above {a point just over the last index fails} {
    list [catch {liberty::interpolate $::plane 0.2 0.0301 plane} message] $message
} {1 {plane index_2: 0.0301 lies outside 0.01 to 0.03}}

test interpolate-falling-index {an index that does not rise fails} {
    set table [list {{1 2} {3 4}} {0.3 0.1} {0.01 0.03}]
    list [catch {liberty::interpolate $table 0.2 0.02 t} message] $message
} {1 {t index_1 does not rise at entry 2}}

test interpolate-short-index {an index of one entry fails} {
    set table [list {{1}} {0.1} {0.01}]
    list [catch {liberty::interpolate $table 0.1 0.01 t} message] $message
} {1 {t index_1 has fewer than two entries}}

# Timing groups by related pin and when

set ::arcs_text {library (arcs) {
  cell (c2) {
    pin (Q) {
      direction : output;
      timing () { related_pin : "A"; when : "B"; }
      timing () { related_pin : "A"; when : "!B"; }
      timing () { related_pin : "B"; when : "A"; }
      timing () { related_pin : "B"; when : "A"; }
    }
  }
}}
set ::arcs [liberty::read_library $::arcs_text]

test arc-found {the group with both the related pin and the when is found} {
    liberty::attribute [lindex [liberty::arc $::arcs c2 Q A !B] 3] when
} !B

test arc-missing {an arc that is not there fails} {
    list [catch {liberty::arc $::arcs c2 Q B !A} message] $message
} {1 {c2: no timing group of Q from B when !A}}

test arc-twice {an arc written twice fails} {
    list [catch {liberty::arc $::arcs c2 Q B A} message] $message
} {1 {c2: more than one timing group of Q from B when A}}

test arc-no-cell {a cell that is not there fails} {
    list [catch {liberty::arc $::arcs nokit Q A B} message] $message
} {1 {nokit: no cell group in the Liberty}}

finish
