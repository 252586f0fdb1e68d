module rx_lane (clk,
    data_pop,
    rx_word,
    head_valid);
 input clk;
 input data_pop;
 input [1:0] rx_word;
 output head_valid;

 sky130_fd_sc_hd__buf_4 input1 (.A(data_pop),
    .X(net1));
 sky130_fd_sc_hd__and2_1 _12_ (.A(rx_word[1]),
    .B(net1),
    .X(_3_));
 sky130_fd_sc_hd__and2_1 _13_ (.A(rx_word[1]),
    .B(rx_word[1]),
    .X(head_valid));
endmodule
