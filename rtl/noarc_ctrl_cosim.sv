// noarc controller for ngspice d_cosim
//
// ngspice's Icarus shim keeps each port in one 32-bit word, so the 46
// outputs are split over two ports. The shim lists the ports in declaration
// order and each port from its most significant bit, so the A-device sees one
// input list of 7 nodes and one output list of 46 nodes in the order below.
//
// | Input node | Signal |    | Output node | Signal    |    | Output node | Signal    |
// |------------|--------|----|-------------|-----------|----|-------------|-----------|
// | 1          | CLK    |    | 1 to 10     | DOUT9..0  |    | 30          | CMP1_CLK  |
// | 2          | RST_N  |    | 11          | DVALID    |    | 31          | AMP_RST   |
// | 3          | PD     |    | 12 to 16    | TRIM4..0  |    | 32          | AMP_CMFB  |
// | 4          | TEST1  |    | 17          | READY     |    | 33          | S2_SAMP   |
// | 5          | TEST0  |    | 18          | S1_TRACK  |    | 34 to 38    | S2_UP4..0 |
// | 6          | CMP1   |    | 19          | S1_TOP    |    | 39 to 43    | S2_DN4..0 |
// | 7          | CMP2   |    | 20 to 24    | S1_UP4..0 |    | 44          | S2_HUP    |
// |            |        |    | 25 to 29    | S1_DN4..0 |    | 45          | S2_HDN    |
// |            |        |    |             |           |    | 46          | CMP2_CLK  |

`timescale 1ns/1ps

module noarc_ctrl_cosim #(
    parameter int WAKE_CYCLES = 112
) (
    input  logic [6:0]  digital_in,
    output logic [16:0] status_out,
    output logic [28:0] control_out
);

  // Read an unknown input as 0. An adc_bridge gives x while its input is
  // between in_low and in_high, and Icarus takes both 0 to x and x to 1 as a
  // rising edge, so an unfiltered clock could count one edge twice.
  logic [6:0] inputs;

  always_comb
    for (int index = 0; index < 7; index++)
      inputs[index] = digital_in[index] === 1'b1;

  noarc_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) controller (
      .CLK      (inputs[6]),
      .RST_N    (inputs[5]),
      .PD       (inputs[4]),
      .TEST     (inputs[3:2]),
      .CMP1     (inputs[1]),
      .CMP2     (inputs[0]),
      .DOUT     (status_out[16:7]),
      .DVALID   (status_out[6]),
      .TRIM     (status_out[5:1]),
      .READY    (status_out[0]),
      .S1_TRACK (control_out[28]),
      .S1_TOP   (control_out[27]),
      .S1_UP    (control_out[26:22]),
      .S1_DN    (control_out[21:17]),
      .CMP1_CLK (control_out[16]),
      .AMP_RST  (control_out[15]),
      .AMP_CMFB (control_out[14]),
      .S2_SAMP  (control_out[13]),
      .S2_UP    (control_out[12:8]),
      .S2_DN    (control_out[7:3]),
      .S2_HUP   (control_out[2]),
      .S2_HDN   (control_out[1]),
      .CMP2_CLK (control_out[0])
  );

endmodule
