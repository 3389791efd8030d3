// Reset test of the controller: no output may be unknown once rst_n is low, or in the clocks after its release.
`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 16;
  localparam int CHECKED_CLOCKS = 200;   // past the warm-up, into the first idle clocks

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'bx;
  logic       start_raw = 1'bx;
  logic [4:0] tap_sel = 5'bx;
  logic       comp_q = 1'bx;

  logic [4:0] sel;
  logic       sample_en, xfer, evaluate, track, int_reset, cal, busy, done, frame, dout, overflow;

  nowtap_ctrl controller (.*);

  always #20 clk = ~clk;

  wire [OUTPUT_BITS-1:0] outputs = {sel, sample_en, xfer, evaluate, track, int_reset, cal, busy, done, frame, dout,
                                    overflow};
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  int samples = 0;

  function automatic string output_name(int bit_index);
    case (bit_index)
      0: return "overflow";
      1: return "dout";
      2: return "frame";
      3: return "done";
      4: return "busy";
      5: return "cal";
      6: return "int_reset";
      7: return "track";
      8: return "evaluate";
      9: return "xfer";
      10: return "sample_en";
      default: return $sformatf("sel%0d", bit_index - 11);
    endcase
  endfunction

  task automatic sample();
    for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
      if ($isunknown(outputs[bit_index])) ever_unknown[bit_index] = 1'b1;
    samples = samples + 1;
  endtask

  // The inputs are unknown while rst_n is low, and known from a clock ahead of its release.
  initial begin
    #33;
    rst_n = 1'b0;
    #1;
    sample();
    repeat (3) begin
      @(negedge clk);
      sample();
    end
    @(posedge clk);
    #5;
    start = 1'b0;
    start_raw = 1'b0;
    tap_sel = 5'd0;
    comp_q = 1'b0;
    @(posedge clk);
    #7;
    rst_n = 1'b1;
    repeat (CHECKED_CLOCKS) begin
      @(negedge clk);
      sample();
      @(posedge clk);
      #1;
      sample();
    end
    for (int bit_index = OUTPUT_BITS - 1; bit_index >= 0; bit_index--)
      if (ever_unknown[bit_index]) $display("UNKNOWN %s", output_name(bit_index));
    $display("samples = %0d", samples);
    $display("unknown_after_reset = %0d", $countones(ever_unknown));
    $finish;
  end

endmodule
