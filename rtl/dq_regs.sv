// =============================================================================
// dq_regs.sv   Register block
// =============================================================================

module dq_regs (
  input  logic        clk,
  input  logic        rst_n,

  // bus, the upper data bits of the narrow registers are ignored
  input  logic [3:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  // control, role, mode and pattern as latched at the last start
  output logic        start,
  output logic        cal_start,
  output logic        main_only,
  output logic        long_pattern,
  output logic        role_read,
  output logic        check_enable,
  output logic        force_term,
  output logic        force_vref,
  output logic        force_delay,
  output logic        errors_clear,

  // state
  input  logic        busy,
  input  logic [5:0]  term_code,
  input  logic        cal_clamped,
  input  logic [4:0]  vref_code,
  input  logic [5:0]  delay_code,
  input  logic [5:0]  status,
  input  logic [4:0]  new_errors,
  input  logic [19:0] clocks
);

  // ---------------------------------------------------------------------------
  // Addresses
  // ---------------------------------------------------------------------------

  localparam logic [3:0] AddrControl  = 4'd0;
  localparam logic [3:0] AddrTerm     = 4'd1;
  localparam logic [3:0] AddrVref     = 4'd2;
  localparam logic [3:0] AddrDelay    = 4'd3;
  localparam logic [3:0] AddrStatus   = 4'd4;
  localparam logic [3:0] AddrErrors   = 4'd5;
  localparam logic [3:0] AddrClocks   = 4'd6;
  localparam logic [3:0] AddrClocksH  = 4'd7;
  localparam logic [3:0] AddrCalFlags = 4'd8;     // bit 0: a pass ran out of trim

  // ---------------------------------------------------------------------------
  // Writes refused while training runs
  // ---------------------------------------------------------------------------

  // A start still on its way to the sequencer counts as running, so that a
  // write on the next clock is refused as well.
  logic guarded, refused, accepted, running;

  assign running  = busy || start || cal_start;
  assign guarded  = reg_write && (reg_addr == AddrControl || reg_addr == AddrTerm ||
                                  reg_addr == AddrVref || reg_addr == AddrDelay);
  assign accepted = guarded && !running;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                    refused <= 1'b0;
    else if (guarded && running)   refused <= 1'b1;
    else if (start || cal_start)   refused <= 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Control and forced codes
  // ---------------------------------------------------------------------------

  logic control_write;
  logic written_main_only, written_long_pattern, written_role_read;

  assign control_write = accepted && reg_addr == AddrControl;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start                <= 1'b0;
      cal_start            <= 1'b0;
      written_main_only    <= 1'b0;
      written_long_pattern <= 1'b0;
      written_role_read    <= 1'b0;
      check_enable         <= 1'b0;
      main_only            <= 1'b0;
      long_pattern         <= 1'b0;
      role_read            <= 1'b0;
    end else begin
      start     <= control_write && reg_wdata[0];
      cal_start <= control_write && reg_wdata[5] && !reg_wdata[0];
      if (control_write) begin
        written_main_only    <= reg_wdata[1];
        written_long_pattern <= reg_wdata[2];
        written_role_read    <= reg_wdata[3];
        check_enable         <= reg_wdata[4];
      end
      if (control_write && reg_wdata[0]) begin
        main_only    <= reg_wdata[1];
        long_pattern <= reg_wdata[2];
        role_read    <= reg_wdata[3];
      end
    end
  end

  assign force_term   = accepted && reg_addr == AddrTerm;
  assign force_vref   = accepted && reg_addr == AddrVref;
  assign force_delay  = accepted && reg_addr == AddrDelay;

  // The clear reaches the count and the checkers on the same clock, so that no
  // wrong bit from before it is added after it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) errors_clear <= 1'b0;
    else        errors_clear <= reg_write && reg_addr == AddrErrors;
  end

  // ---------------------------------------------------------------------------
  // Error count
  // ---------------------------------------------------------------------------

  // The bus has no read strobe, so the count is cleared by a write to its
  // address and by the start of training.
  logic [15:0] errors;
  logic [16:0] errors_sum;

  assign errors_sum = {1'b0, errors} + {12'd0, new_errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                        errors <= '0;
    else if (errors_clear || start)    errors <= '0;
    else if (errors_sum[16])           errors <= '1;
    else                               errors <= errors_sum[15:0];
  end

  // ---------------------------------------------------------------------------
  // Read back
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else begin
      case (reg_addr)
        AddrControl:  reg_rdata <= {11'd0, check_enable, written_role_read, written_long_pattern,
                                    written_main_only, 1'b0};
        AddrTerm:     reg_rdata <= {10'd0, term_code};
        AddrVref:     reg_rdata <= {11'd0, vref_code};
        AddrDelay:    reg_rdata <= {10'd0, delay_code};
        AddrStatus:   reg_rdata <= {9'd0, refused, status};
        AddrErrors:   reg_rdata <= errors;
        AddrClocks:   reg_rdata <= clocks[15:0];
        AddrClocksH:  reg_rdata <= {12'd0, clocks[19:16]};
        AddrCalFlags: reg_rdata <= {15'd0, cal_clamped};
        default:      reg_rdata <= '0;
      endcase
    end
  end

endmodule
