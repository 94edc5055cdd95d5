library ("nokit_garbled") {
    cell ("x") {
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("t2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.0204, 0.0993", \
                            "0.0412, -A.0993909000");
                }
            }
        }
    }
}
