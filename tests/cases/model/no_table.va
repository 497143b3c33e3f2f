// a model file without a table
module phase_term (rf, ctl, gnd);
endmodule
