// datasheet_model.va: parameter lines for the datasheet's reader
module dowsefe_case(in, out);
    parameter real gain = 1e13;  // charge gain at the peak (V/C)
    parameter real tpeak = 1e-6 from (0:inf);  // peaking time (s)
    parameter integer order = 2;  // shaper order
    real unused;
endmodule
