library ("at_sc_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    cell ("at_buf_1") {
        pin ("A") { direction : input; }
        pin ("X") {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.031, 0.052, 0.093", \
                            "0.044, 0.065", \
                            "0.081, 0.102, 0.143");
                }
            }
        }
    }
}
