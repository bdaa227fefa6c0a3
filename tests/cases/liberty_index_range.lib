library ("index_range") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt";
    operating_conditions ("tt") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    }
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("slew_by_load") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("load_by_slew") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
    }
    cell ("wide_slew_first") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("slew_by_load") {
                    index_1("0.01, 2.0");
                    index_2("0.002, 0.1");
                    values("1, 2", "3, 4");
                }
                fall_transition ("slew_by_load") {
                    index_1("0.02, 1.5");
                    index_2("0.0005, 0.3");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("wide_slew_last") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("slew_by_load") {
                    index_1("0.02, 1.5");
                    index_2("0.0005, 0.3");
                    values("1, 2", "3, 4");
                }
                fall_transition ("slew_by_load") {
                    index_1("0.01, 2.0");
                    index_2("0.002, 0.1");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("garbled_index") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("slew_by_load") {
                    index_1("0.01, 2.0x");
                    index_2("0.002, 0.1");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("swapped_axes") {
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("load_by_slew") {
                    index_1("0.002, 0.1");
                    index_2("0.01, 2.0");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
    cell ("no_tables") {
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("enable_only") {
        pin ("Z") {
            direction : "output";
            timing () {
                timing_type : "three_state_enable";
                cell_rise ("slew_by_load") {
                    index_1("0.01, 2.0");
                    index_2("0.002, 0.1");
                    values("1, 2", "3, 4");
                }
            }
        }
    }
}
