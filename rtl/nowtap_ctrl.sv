// Sequencer, cycle counter and code shift-out of the nowtap substrate-noise monitor.
`timescale 1ns / 1ps

module nowtap_ctrl #(
  parameter int WARM_CYCLES  = 8,   // CMFB settling after reset, in integrator cycles, twice the worst of the startup bench
  parameter int RESET_CYCLES = 2    // integrator reset ahead of each conversion
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,       // calibration then raw conversion
  input  logic       start_raw,   // raw conversion with the stored Ncal
  input  logic [4:0] tap_sel,
  input  logic       comp_q,

  output logic [4:0] sel,
  output logic       sample_en,
  output logic       xfer,
  output logic       evaluate,
  output logic       track,
  output logic       int_reset,
  output logic       cal,
  output logic       busy,
  output logic       done,
  output logic       frame,
  output logic       dout,
  output logic       overflow
);

  localparam int CODE_BITS  = 10;
  localparam int FRAME_BITS = 2 * CODE_BITS;
  localparam logic [CODE_BITS-1:0] CODE_MAX = '1;

  typedef enum logic [2:0] {WARM, IDLE, RESET, CONVERT, SHIFT} state_t;

  state_t                state;
  logic [1:0]            slot;          // s0..s3 of the integrator cycle
  logic                  running;       // phases run once out of reset
  logic [5:0]            warm_count;
  logic [1:0]            reset_count;
  logic [CODE_BITS-1:0]  count;
  logic [CODE_BITS-1:0]  ncal;
  logic                  ncal_valid;
  logic                  reset_due;     // int_reset at the next s3 edge
  logic [FRAME_BITS-1:0] shifter;
  logic [4:0]            shift_count;

  wire s0_edge = running && slot == 2'd3;   // this posedge starts s0
  wire s3_edge = running && slot == 2'd2;   // this posedge starts s3
  wire request = start || start_raw;

  // CYCLE WINDOWS
  // Every window that reaches phasegen comes straight from a flip-flop, so a routed decode can never glitch a phase.
  // phasegen ends phi2 when evaluate rises, so xfer stays high to the s3 edge, and track closes on the falling edge
  // in s1, after the latest strobe. xfer waits for the s1 edge of the first cycle after reset, because track opens
  // only on the falling edge and phasegen would otherwise raise phi2 ahead of phi1.
  wire [1:0] next_slot = running ? slot + 2'd1 : slot;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot      <= 2'd0;
      running   <= 1'b0;
      sample_en <= 1'b0;
      xfer      <= 1'b0;
    end else begin
      running   <= 1'b1;
      slot      <= next_slot;
      sample_en <= next_slot == 2'd3;
      xfer      <= running && next_slot != 2'd3;
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      evaluate <= 1'b0;
      track    <= 1'b0;
    end else begin
      evaluate <= running && slot == 2'd2;
      track    <= running && (slot == 2'd3 || slot == 2'd0);
    end
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= WARM;
      warm_count  <= '0;
      reset_count <= '0;
      int_reset   <= 1'b1;
      reset_due   <= 1'b0;
      cal         <= 1'b0;
      busy        <= 1'b1;
      done        <= 1'b0;
      overflow    <= 1'b0;
      sel         <= '0;
      count       <= '0;
      ncal        <= '0;
      ncal_valid  <= 1'b0;
      frame       <= 1'b0;
      dout        <= 1'b0;
      shifter     <= '0;
      shift_count <= '0;
    end else begin
      if (reset_due && s3_edge) begin
        int_reset <= 1'b1;
        reset_due <= 1'b0;
      end

      case (state)
        WARM: begin
          if (s0_edge) begin
            warm_count <= warm_count + 6'd1;
            if (warm_count == WARM_CYCLES - 1) begin
              state <= IDLE;
              busy  <= 1'b0;
            end
          end
        end

        IDLE: begin
          if (request) begin
            state       <= RESET;
            cal         <= start;
            sel         <= tap_sel;
            busy        <= 1'b1;
            done        <= 1'b0;
            overflow    <= 1'b0;
            reset_count <= '0;
          end
        end

        // int_reset is released on an s3 edge, after phi2 has closed and before the first counted transfer.
        RESET: begin
          if (s3_edge) begin
            reset_count <= reset_count + 2'd1;
            if (reset_count == RESET_CYCLES) begin
              int_reset <= 1'b0;
              count     <= '0;
              state     <= CONVERT;
            end
          end
        end

        // comp_q read at s0 holds the decision on the transfers counted so far.
        CONVERT: begin
          if (s0_edge) begin
            if (comp_q || count == CODE_MAX) begin
              if (!comp_q) overflow <= 1'b1;
              reset_due   <= 1'b1;
              reset_count <= '0;
              if (cal) begin
                ncal       <= count;
                ncal_valid <= 1'b1;
                cal        <= 1'b0;
                state <= RESET;
              end else begin
                // With no calibration stored, Ncal goes out as 1023, the one code that no reading accepts.
                shifter     <= {ncal_valid ? ncal : CODE_MAX, count};
                shift_count <= '0;
                state       <= SHIFT;
              end
            end else begin
              count <= count + 1'b1;
            end
          end
        end

        SHIFT: begin
          frame       <= 1'b1;
          dout        <= shifter[FRAME_BITS-1];
          shifter     <= shifter << 1;
          shift_count <= shift_count + 5'd1;
          if (shift_count == FRAME_BITS) begin
            frame <= 1'b0;
            dout  <= 1'b0;
            done  <= 1'b1;
            busy  <= 1'b0;
            state <= IDLE;
          end
        end

        default: state <= WARM;
      endcase
    end
  end

endmodule
