// Controller behind one input and one output vector for d_cosim.
module thuvel_ctrl_cosim (
  input  logic [3:0]  din,   // comp, rstb, en, clk
  output logic [14:0] dout
);

  thuvel_ctrl controller (
    .clk    (din[0]),
    .en     (din[1]),
    .rstb   (din[2]),
    .comp   (din[3]),
    .trim   (dout[4:0]),
    .half   (dout[5]),
    .cal    (dout[6]),
    .v1rst  (dout[7]),
    .v1hold (dout[8]),
    .strobe (dout[9]),
    .ssfree (dout[10]),
    .ssbyp  (dout[11]),
    .passon (dout[12]),
    .biason (dout[13]),
    .ready  (dout[14])
  );

endmodule
