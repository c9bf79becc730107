module lifcap_sequencer #(
  parameter int STEP_CYCLES = 16,
  parameter int SETTLE_CYCLES = 16
) (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic clk_sw,
  output logic pre_en,
  output logic run,
  output logic pgood
);

  localparam int LAST_CYCLE = 3 * STEP_CYCLES + SETTLE_CYCLES - 1;
  localparam int WIDTH = $clog2(LAST_CYCLE + 1);

  // a step must end on a whole period of every slower rate
  if (STEP_CYCLES < 16 || STEP_CYCLES % 16 != 0)
    $error("STEP_CYCLES must be a positive multiple of 16");

  logic [2:0] en_sample;
  logic en_start, en_stay;
  logic settled;
  logic [WIDTH-1:0] count;
  logic gclk_root, gclk_state;
  logic busy, frozen, phase, clk_sw_clear_n;

  // clock gates
  // the state flops stop once power is good, and raw en reopens them
  assign busy = en | run | clk_sw | settled | (|en_sample);
  assign frozen = en & settled & (&en_sample);

  sky130_fd_sc_hd__dlclkp_1 root_gate (
    .CLK(clk), .GATE(busy), .GCLK(gclk_root)
  );

  sky130_fd_sc_hd__dlclkp_1 state_gate (
    .CLK(gclk_root), .GATE(~frozen), .GCLK(gclk_state)
  );

  // floor and status
  assign pre_en = ~(settled & en);
  assign pgood = settled;

  // en synchroniser and glitch filter
  // en must be seen at two samples in a row to start or to stop, so a pulse
  // shorter than one clk period is ignored either way
  always_ff @(posedge gclk_state or negedge rst_n)
    if (!rst_n) en_sample <= '0;
    else en_sample <= {en_sample[1:0], en};

  assign en_start = en_sample[1] & en_sample[2];
  assign en_stay = en_sample[1] | en_sample[2];

  // run and step counter
  always_ff @(posedge gclk_state or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else run <= run ? (en_stay | clk_sw) : en_start;

  // count needs no reset because it is cleared while run is low. It stays at
  // LAST_CYCLE, so an en glitch that reopens the state clock finds the rate
  // still at 50 MHz.
  always_ff @(posedge gclk_state)
    if (!run) count <= '0;
    else if (count != WIDTH'(LAST_CYCLE)) count <= count + 1'b1;

  always_ff @(posedge gclk_state or negedge rst_n)
    if (!rst_n) settled <= 1'b0;
    else settled <= run & en_stay & (count >= WIDTH'(LAST_CYCLE - 1));

  // switching clock
  assign phase = (count < WIDTH'(STEP_CYCLES)) ? count[3]
               : (count < WIDTH'(2 * STEP_CYCLES)) ? count[2]
               : (count < WIDTH'(3 * STEP_CYCLES)) ? count[1]
               : clk_sw;

  // reset clears clk_sw only while the gated clock is low, so a high half cut
  // by rst_n still lasts at least the high time of clk and never becomes a
  // runt that the lower switches follow without the upper ones
  assign clk_sw_clear_n = rst_n | gclk_root;

  always_ff @(posedge gclk_root or negedge clk_sw_clear_n)
    if (!clk_sw_clear_n) clk_sw <= 1'b0;
    else clk_sw <= rst_n & run & (en_stay | clk_sw) & ~phase;

endmodule

`ifdef SYNTHESIS
`else
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);
  logic enable;

  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;
endmodule
`endif
