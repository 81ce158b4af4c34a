// Co-simulation wrapper of the controller for ngspice d_cosim under Icarus.
`timescale 1ns / 1ps

// The Icarus shim passes at most 32 bits a port, so the 34 outputs go out as
// two vectors: the bits that reach transistors, then the status bits.
module sar_ctrl_cosim (
  input  wire [3:0]  in,       // clk rst_n en cmp
  output wire [21:0] drive,    // trk rst holdb aon pdrv[8:0] ndrv[8:0]
  output wire [11:0] status    // code[9:0] done busy
);

  sar_ctrl controller (
    .clk   (in[3]),
    .rst_n (in[2]),
    .en    (in[1]),
    .cmp   (in[0]),
    .trk   (drive[21]),
    .rst   (drive[20]),
    .holdb (drive[19]),
    .aon   (drive[18]),
    .pdrv  (drive[17:9]),
    .ndrv  (drive[8:0]),
    .code  (status[11:2]),
    .done  (status[1]),
    .busy  (status[0])
  );

endmodule
