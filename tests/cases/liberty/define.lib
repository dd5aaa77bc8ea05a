library (define_demo) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  define ("drive_class", "cell", "string");
  define (corner_tag, library, integer);
  define_group (udlex_note, cell);
  corner_tag : 3;
  cell (buf_demo) {
    drive_class : "strong";
    udlex_note (first) {
      text : "kept in order";
    }
  }
}
