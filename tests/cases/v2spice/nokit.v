module nokit__inv_1 (Y, A);
    output Y;
    input A;
endmodule
module nokit__nand2_1 (Y, A, B);
    output Y;
    input A, B;
endmodule
