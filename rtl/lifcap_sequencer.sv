module lifcap_sequencer #(
  parameter int STEP_CYCLES = 16,
  parameter int SETTLE_CYCLES = 16,
  parameter int WINDOW_CYCLES = 200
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
  localparam int COUNT_MAX = (LAST_CYCLE >= WINDOW_CYCLES) ? LAST_CYCLE + 1 : WINDOW_CYCLES;
  localparam int WIDTH = $clog2(COUNT_MAX + 1);

  // a step must end on a whole period of every slower rate
  if (STEP_CYCLES < 16 || STEP_CYCLES % 16 != 0)
    $error("STEP_CYCLES must be a positive multiple of 16");

  logic window_done, settled;
  logic en_meta, en_sync;
  logic [WIDTH-1:0] count;
  logic gclk_root, gclk_state;
  logic run_next, phase;

  // clock gates
  sky130_fd_sc_hd__dlclkp_1 root_gate (
    .CLK(clk), .GATE(en | ~window_done), .GCLK(gclk_root)
  );

  sky130_fd_sc_hd__dlclkp_1 state_gate (
    .CLK(gclk_root), .GATE(~(en & settled)), .GCLK(gclk_state)
  );

  // floor and status
  // settled is cleared while en is low and window_done while en is high, so
  // the nor of the two raises pre_en on either edge of en without a clock
  assign pre_en = ~(settled | window_done);
  assign pgood = settled;

  // en synchroniser
  // en_sync is held low until the last high half of clk_sw has run out, so an
  // en that returns meanwhile still takes run low and restarts the wake-up
  always_ff @(posedge gclk_state or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta & (en_sync | ~(run & clk_sw));
    end

  // run and shared counter
  assign run_next = en_sync | (run & clk_sw);

  always_ff @(posedge gclk_state or negedge rst_n)
    if (!rst_n) begin
      run <= 1'b0;
      count <= '0;
    end else begin
      run <= run_next;
      count <= (run_next != run) ? '0 : count + 1'b1;
    end

  // settle and window flags
  wire settled_clear_n = rst_n & en;
  wire window_clear_n = rst_n & ~en;

  always_ff @(posedge gclk_state or negedge settled_clear_n)
    if (!settled_clear_n) settled <= 1'b0;
    else if (run && en_sync && count == WIDTH'(LAST_CYCLE)) settled <= 1'b1;

  always_ff @(posedge gclk_state or negedge window_clear_n)
    if (!window_clear_n) window_done <= 1'b0;
    else if (!run && count == WIDTH'(WINDOW_CYCLES - 1)) window_done <= 1'b1;

  // switching clock
  assign phase = (count < WIDTH'(STEP_CYCLES)) ? count[3]
               : (count < WIDTH'(2 * STEP_CYCLES)) ? count[2]
               : (count < WIDTH'(3 * STEP_CYCLES)) ? count[1]
               : clk_sw;

  always_ff @(posedge gclk_root or negedge rst_n)
    if (!rst_n) clk_sw <= 1'b0;
    else clk_sw <= ((run & en_sync) | clk_sw) & ~phase;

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
