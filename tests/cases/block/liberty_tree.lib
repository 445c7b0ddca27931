library ("scant_tt_025C_1v80") {
    capacitive_load_unit (1, "pf");
    cell ("CLKINV_1") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0027;
            fall_capacitance : 0.0029;
        }
    }
    cell ("CLKBUF_4") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0028;
        }
    }
    cell ("TIEHL") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0028;
            fall_capacitance : 0.00x8;
        }
    }
}
