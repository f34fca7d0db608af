// Four operations through one mfa_1, one per nanosecond, dumped from the first sample on
`timescale 1ns / 1ps

module full_adder_tb;
  reg a, b, cin;
  wire cout, sum;

  mfa_1 adder (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));

  initial begin
    {a, b, cin} = 3'b000;
    #0.5;
    $dumpfile("adder.vcd");
    $dumpvars(1, adder);
    #0.5 {a, b, cin} = 3'b110;
    #1 {a, b, cin} = 3'b111;
    #1 {a, b, cin} = 3'b001;
    #1 {a, b, cin} = 3'b010;
    #0.5 $finish;
  end
endmodule
