library ("nuvtro_fixture_vtp_p40") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    cell ("fixture_inv") {
        area : 3.75;
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("nuvtro_delay_3x4") {
                    index_1 ("0.01, 0.1, 0.6");
                    index_2 ("0.0005, 0.002, 0.008, 0.03");
                    values ("0.0216, 0.0261, 0.0441, 0.1131", \
                        "0.0306, 0.0
