// Controller behind one input and one output vector for d_cosim.
module thuvel_ctrl_cosim #(
  parameter int RECAL_PERIOD = 65536
) (
  input  logic [6:0]  din,   // rcomp, vinok, ll, comp, rstb, en, clk
  output logic [18:0] dout
);

  thuvel_ctrl #(.RECAL_PERIOD(RECAL_PERIOD)) controller (
    .clk    (din[0]),
    .en     (din[1]),
    .rstb   (din[2]),
    .comp   (din[3]),
    .ll     (din[4]),
    .vinok  (din[5]),
    .rcomp  (din[6]),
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
    .ready  (dout[14]),
    .rcen   (dout[15]),
    .raz    (dout[16]),
    .rup    (dout[17]),
    .rwide  (dout[18])
  );

endmodule
