/* small hand-written library for the Liberty reader tests */
library (small) {
    cell ("cell_a") {
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.20, 0.30", \
                        "0.40, 0.60");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.05, 0.10", \
                        "0.06, 0.12");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.25, 0.35", \
                        "0.45, 0.65");
                }
                fall_transition ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.05, 0.10", \
                        "0.06, 0.12");
                }
            }
        }
    }
    cell ("cell_b") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.25, 0.35", \
                        "0.45, 0.65");
                }
                rise_transition ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.05, 0.10", \
                        "0.06, 0.12");
                }
                cell_fall ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.20, 0.30", \
                        "0.40, 0.60");
                }
                fall_transition ("del_2_2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.05, 0.10", \
                        "0.06, 0.12");
                }
            }
        }
    }
}
