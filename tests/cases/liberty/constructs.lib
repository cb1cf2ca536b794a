/* Every construct the parser takes,
   with a block comment over two lines */
library (demo_lib) {
  define (kept_note, cell, string); // a line comment after a define
  technology ("cmos") ;
  delay_model : table_lookup;
  comment : "a \"quoted\" word";
  bus_naming_style : "%s[%d]";
  nom_voltage : 1.5e-3 ;
  slew_derate_from_library : -0.5;
  long_text : "first part, \
second part";
  capacitive_load_unit (1, "pf")
  lu_table_template (tpl_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2");
  }
  cell (sky130_fd_sc_hd__inv_1) {
    define (kept_local, pin, float);
    kept_note : "inverter";
    pin (A) {
      direction : input;
    }
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (tpl_2x2) {
          values ("1, 2", \
                  "3, 4");
        }
      }
    };
  }
}
