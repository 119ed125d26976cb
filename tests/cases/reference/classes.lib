library ("reference_classes") {
    lu_table_template ("nuvtro_delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("fixture_ff") {
        area : 20.0;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0013;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0011;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.17, 0.5", \
                        "0.25, 0.6");
                }
                cell_fall ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.15, 0.3", \
                        "0.23, 0.4");
                }
            }
        }
    }
    cell ("fixture_inv") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                rise_transition ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                cell_fall ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                fall_transition ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
            }
        }
    }
    cell ("fixture_buf") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                cell_fall ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
            }
        }
    }
    cell ("fixture_gate") {
        area : 3.75;
        is_isolation_cell : "true";
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0015;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A&!SLEEP)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                rise_transition ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                cell_fall ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                fall_transition ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                rise_transition ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                cell_fall ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
                fall_transition ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
            }
        }
    }
    cell ("fixture_xor") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0015;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                timing_type : "combinational";
                cell_rise ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
            }
            timing () {
                related_pin : "B";
                timing_type : "combinational";
                cell_rise ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
            }
        }
    }
    cell ("fixture_marked") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0015;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : "true";
            isolation_cell_enable_pin : "true";
        }
        pin ("X") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("nuvtro_delay_2x2") {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.05");
                    values ("0.02, 0.2", \
                        "0.05, 0.3");
                }
            }
        }
    }
}
