library (loose_demo) {
  /* block comment
     over two lines */
  time_unit : "1ns"
  capacitive_load_unit (1, pf) // no semicolon
  comment : "a // b and /* c */ stay in the string";
  cell (x) { area : 1 }
}
