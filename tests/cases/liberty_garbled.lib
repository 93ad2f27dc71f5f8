library ("garbled") {
    delay_model : "table_lookup";
    /* the colon after time_unit is missing */
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    time_unit "1ns";
    nom_voltage : 1.8;
}
