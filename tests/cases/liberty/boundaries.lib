/* Hazards for a reader that takes the file in pieces: ünïcödé € 𝄞,
   and { } ; " inside a comment */
library (boundary_demo) {
  comment : "a string with ; } { and \"quotes\" and // and /* and € 𝄞";
  time_unit : "1ns"
  capacitive_load_unit (1, pf) // a line comment with { and ;
  nom_voltage : 1.2
  ;
  date : "line one \
continued, \
and again";
  lu_table_template (t2) { variable_1 : input_net_transition; index_1 ("0.1, 0.2"); }
  cell (a) { area : 1.5
  ; }
  cell(b){area:2;pin(A){direction:input;capacitance:0.001;}}cell (c) { area : 3 }
  /* a comment between cells ; } */
  /* a long comment that looks like statements; area : 1; } cell (x) { area : 2; } cell (y) {
     the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog */
  // a long line comment; cell (z) { area : 3; } cell (w) { the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog 
  cell (d) {
    area : 4.25;
    pin (Y) {
      function : "A";
      timing () {
        related_pin : "A é";
        cell_rise (t2) {
          values ("1 2");
        }
      }
    }
  };
  comment : "a long string with \" ; cell (v) { area : 4; } pin (u) { ; \
 the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog the quick brown fox jumps over the lazy dog ";
  cell (e) { area : 5 };;
  cell (été) { area : 6; }
}
