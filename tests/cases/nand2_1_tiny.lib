/* nand2_1 at tt on 3 by 3 tables, the specify point (0.05 ns, 0.006 pF) at row 1, column 2 */
library ("wamul_tiny_tt") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    define (wamul_netlist_hash, cell, string);
    nom_voltage : 1.8;
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.05, 0.1, 0.2");
        index_2 ("0.002, 0.006, 0.02");
    }
    cell ("nand2_1") {
        area : 3.7536;
        wamul_netlist_hash : "0f3a";
        pg_pin (VGND) {}
        pin (A) {
            direction : input;
            capacitance : 0.0024;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.006, 0.02");
                    values ("0.0310, 0.0440, 0.0900", \
                            "0.0370, 0.0510, 0.0980", \
                            "0.0480, 0.0630, 0.1120");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.006, 0.02");
                    values ("0.0210, 0.0290, 0.0580", \
                            "0.0260, 0.0350, 0.0650", \
                            "0.0340, 0.0450, 0.0770");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.006, 0.02");
                    values ("0.0300, 0.0520, 0.1300", "0.0380, 0.0580, 0.1340", "0.0560, 0.0720, 0.1420");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.006, 0.02");
                    values ("0.0200, 0.0330, 0.0810", "0.0290, 0.0400, 0.0850", "0.0450, 0.0540, 0.0940");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.006, 0.02");
                    values ("0.0380, 0.0520, 0.0990", \
                            "0.0440, 0.0590, 0.1070", \
                            "0.0560, 0.0720, 0.1210");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.05, 0.1, 0.2");
                    index_2 ("0.002, 0.006, 0.02");
                    values ("0.0250, 0.0360, 0.0660", \
                            "0.0300, 0.0420, 0.0730", \
                            "0.0390, 0.0520, 0.0850");
                }
            }
        }
    }
}
