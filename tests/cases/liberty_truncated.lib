library ("small_tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("tt") {
        voltage : 1.8000000000;
        process : 1.0000000000;
