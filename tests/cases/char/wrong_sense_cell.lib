    cell ("nokit__nand2_1") {
        area : 10.0;
        pin ("A") {
            capacitance : 0.004;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.004;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.21, 0.22, 0.23", \
                        "0.24, 0.25, 0.26");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.31, 0.32, 0.33", \
                        "0.34, 0.35, 0.36");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.41, 0.42, 0.43", \
                        "0.44, 0.45, 0.46");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.1, 1.0");
                    index_2("0.01, 0.02, 0.04");
                    values("0.51, 0.52, 0.53", \
                        "0.54, 0.55, 0.56");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
