// routed.v with pp0_1 sized up to and2_2
module kit_array_small (a,
    b,
    p);
 input [1:0] a;
 input [1:0] b;
 output [3:0] p;

 wire net1;
 wire net2;
 wire pp0_1_x;
 wire pp1_0_x;
 wire pp1_1_x;
 wire ha1_0_c;
 wire fa1_1_n0;

 sky130_fd_sc_hd__buf_1 input1 (.A(a[0]),
    .X(net1));
 sky130_fd_sc_hd__and2_1 pp0_0 (.A(net1),
    .B(b[0]),
    .X(net2));
 sky130_fd_sc_hd__buf_2 output2 (.A(net2),
    .X(p[0]));
 sky130_fd_sc_hd__and2_2 pp0_1 (.A(a[1]),
    .B(b[0]),
    .X(pp0_1_x));
 sky130_fd_sc_hd__and2_1 pp1_0 (.A(net1),
    .B(b[1]),
    .X(pp1_0_x));
 sky130_fd_sc_hd__and2_1 pp1_1 (.A(a[1]),
    .B(b[1]),
    .X(pp1_1_x));
 sky130_fd_sc_hd__ha_1 ha1_0 (.A(pp1_0_x),
    .B(pp0_1_x),
    .COUT(ha1_0_c),
    .SUM(p[1]));
 sky130_fd_sc_hd__or2b_1 fa1_1_g0 (.A(pp1_1_x),
    .B_N(pp1_1_x),
    .X(fa1_1_n0));
 sky130_fd_sc_hd__and2_1 fa1_1_g1 (.A(ha1_0_c),
    .B(fa1_1_n0),
    .X(p[2]));
endmodule
