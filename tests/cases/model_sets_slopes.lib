library ("small_slopes") {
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
    lu_table_template ("del_1_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
    }

    lu_table_template ("del_1_3_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1");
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
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

    cell ("small_nand") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

    cell ("small_mux2i") {
        area : 5.0;
        pin ("A0") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!S)";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

    cell ("small_mux2i_open") {
        area : 5.0;
        pin ("A0") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

    cell ("small_mux2i_blocked") {
        area : 5.0;
        pin ("A0") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&S)";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

    cell ("small_mux2i_garbled") {
        area : 5.0;
        pin ("A0") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!Q)";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

    cell ("small_mux2i_twice") {
        area : 5.0;
        pin ("A0") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("A1") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A0&!S) | (!A1&S)";
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(A1&!S)";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
            timing () {
                related_pin : "A0";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "(!A1&!S)";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

    cell ("small_einv") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Z") {
            direction : "output";
            function : "(!A)";
            three_state : "(TE')";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

    cell ("small_nand_no_fall") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("10.0, 20.0, 60.0, 260.0", \
                        "15.0, 25.0, 65.0, 265.0", \
                        "40.0, 50.0, 90.0, 290.0");
                }
                cell_fall ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("10.0, 20.0, 50.0, 110.0", \
                        "15.0, 25.0, 55.0, 115.0", \
                        "40.0, 50.0, 80.0, 140.0");
                }
                rise_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 50.0, 250.0");
                    values("25.0, 60.0, 240.0, 1040.0", \
                        "30.0, 70.0, 250.0, 1050.0", \
                        "90.0, 120.0, 300.0, 1200.0");
                }
            }
        }
    }

    cell ("small_nand_one_load") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                rise_transition ("del_1_3_1") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("250.0");
                    values("1040.0", \
                        "1050.0", \
                        "1100.0");
                }
                fall_transition ("del_1_3_4") {
                    index_1("10.0, 100.0, 1000.0");
                    index_2("1.0, 10.0, 40.0, 100.0");
                    values("15.0, 45.0, 100.0, 215.0", \
                        "20.0, 50.0, 110.0, 230.0", \
                        "60.0, 80.0, 140.0, 260.0");
                }
            }
        }
    }

}
