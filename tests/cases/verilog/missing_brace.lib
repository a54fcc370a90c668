library ("at_sc_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("at_buf_1") {
        pin ("A") {
            direction : input;
            capacitance : 0.002;
        pin ("X") {
            direction : output;
            function : "A";
        }
    }
}
