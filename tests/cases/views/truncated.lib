/* test input for the views tests: a library that ends inside its cell */
library ("whorlgen_truncated") {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("xor2_1") {
        area : 12.7872;
        pin ("A") {
            direction : input;
            capacitance : 0.00460;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.00430;
        }
        pin ("X") {
            direction : output;
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                when : "!B";
                cell_rise ("delay_2x2") {
                    index_1 ("0.03000, 0.13000");
                    index_2 ("0.00400, 0.01600");
                    values ("0.06770, 0.12890", \
