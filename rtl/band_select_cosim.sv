// din = {target[7:0], div_clk, en, ref_clk}, dout = {done, div_en, hold, band[2:0]}
module band_select_cosim (
    input  logic [10:0] din,
    output logic [5:0]  dout
);

    band_select u_band_select (
        .ref_clk(din[0]),
        .en     (din[1]),
        .div_clk(din[2]),
        .target (din[10:3]),
        .band   (dout[2:0]),
        .hold   (dout[3]),
        .div_en (dout[4]),
        .done   (dout[5])
    );

endmodule
