library ("small_ss_garbled") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1uA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "ff");
    default_operating_conditions : "ss";
    operating_conditions ("ss") {
        voltage : 1.4400000000;
        process : 1.0000000000;
        temperature : -40.000000000;
    }
    voltage_map("VPWR", 1.4400000000);
    voltage_map("VGND", 0.0000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : -40.000000000;
    nom_voltage : 1.4400000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("del_1_4_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_4_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4");
        index_2("1, 2, 3, 4");
    }

    cell ("small_buf") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_4_3") {
                    index_1("10.0, 100.0, 500.0, 1500.0");
                    index_2("1.0, 10.0, 100.0");
                    values("101.0, 102.0, 103.0", \
                        "111.0, 112.0, 113.0", \
                        "121.0, 122.0, 123.0", \
                        "131.0, 132.0, 133.0");
                }
                rise_transition ("del_1_4_4") {
                    index_1("10.0, 100.0, 500.0, 1500.0");
                    index_2("1.0, 5.0, 10.0, 100.0");
                    values("201.0, 202.0, 203.0, 204.0", \
                        "211.0, 212.0, 213.0, 214.0", \
                        "221.0, 222.0, 223.0, 224.0", \
                        "231.0, 232.0, 233.0, 234.0");
                }
                cell_fall ("del_1_4_3") {
                    index_1("10.0, 100.0, 500.0, 1500.0");
                    index_2("1.0, 10.0, 100.0");
                    values("301.0, 302.0, 303.0", \
                        "311.0, 3l2.0, 313.0", \
                        "321.0, 322.0, 323.0", \
                        "331.0, 332.0, 333.0");
                }
                fall_transition ("del_1_4_3") {
                    index_1("10.0, 100.0, 500.0, 1500.0");
                    index_2("1.0, 10.0, 100.0");
                    values("401.0, 402.0, 403.0", \
                        "411.0, 412.0, 413.0", \
                        "421.0, 422.0, 423.0", \
                        "431.0, 432.0, 433.0");
                }
            }
        }
    }
}
