library ("small_header") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 45;
    output_threshold_pct_rise : 55;
    output_threshold_pct_fall : 40;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 0.5;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    default_wire_load : "Small";
    lu_table_template ("waveform_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    normalized_driver_waveform ("waveform_3x3") {
        index_1 ("0.1, 0.3, 1.0");
        index_2 ("0, 0.5, 1");
        values ("0, 0.06, 0.2", "0, 0.2, 0.5", "0, 0.7, 1.6");
    }
}
