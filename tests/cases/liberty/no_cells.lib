library (header_only) {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
}
