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

  // control
  output logic        start,
  output logic        main_only,
  output logic        long_pattern,
  output logic        role_read,
  output logic        force_term,
  output logic        force_vref,
  output logic        force_delay,

  // state
  input  logic [5:0]  term_code,
  input  logic [4:0]  vref_code,
  input  logic [5:0]  delay_code,
  input  logic [5:0]  status,
  input  logic [4:0]  new_errors,
  input  logic [19:0] clocks
);

  // ---------------------------------------------------------------------------
  // Addresses
  // ---------------------------------------------------------------------------

  localparam logic [3:0] AddrControl = 4'd0;
  localparam logic [3:0] AddrTerm    = 4'd1;
  localparam logic [3:0] AddrVref    = 4'd2;
  localparam logic [3:0] AddrDelay   = 4'd3;
  localparam logic [3:0] AddrStatus  = 4'd4;
  localparam logic [3:0] AddrErrors  = 4'd5;
  localparam logic [3:0] AddrClocks  = 4'd6;
  localparam logic [3:0] AddrClocksH = 4'd7;

  // ---------------------------------------------------------------------------
  // Control and forced codes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start        <= 1'b0;
      main_only    <= 1'b0;
      long_pattern <= 1'b0;
      role_read    <= 1'b0;
    end else begin
      start <= reg_write && reg_addr == AddrControl && reg_wdata[0];
      if (reg_write && reg_addr == AddrControl) begin
        main_only    <= reg_wdata[1];
        long_pattern <= reg_wdata[2];
        role_read    <= reg_wdata[3];
      end
    end
  end

  assign force_term  = reg_write && reg_addr == AddrTerm;
  assign force_vref  = reg_write && reg_addr == AddrVref;
  assign force_delay = reg_write && reg_addr == AddrDelay;

  // ---------------------------------------------------------------------------
  // Error count
  // ---------------------------------------------------------------------------

  // The bus has no read strobe, so the count is cleared by a write to its
  // address and by the start of training.
  logic [15:0] errors;
  logic [16:0] errors_sum;

  assign errors_sum = {1'b0, errors} + {12'd0, new_errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                                   errors <= '0;
    else if ((reg_write && reg_addr == AddrErrors) || start)      errors <= '0;
    else if (errors_sum[16])                                      errors <= '1;
    else                                                          errors <= errors_sum[15:0];
  end

  // ---------------------------------------------------------------------------
  // Read back
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else begin
      case (reg_addr)
        AddrControl: reg_rdata <= {12'd0, role_read, long_pattern, main_only, 1'b0};
        AddrTerm:    reg_rdata <= {10'd0, term_code};
        AddrVref:    reg_rdata <= {11'd0, vref_code};
        AddrDelay:   reg_rdata <= {10'd0, delay_code};
        AddrStatus:  reg_rdata <= {10'd0, status};
        AddrErrors:  reg_rdata <= errors;
        AddrClocks:  reg_rdata <= clocks[15:0];
        AddrClocksH: reg_rdata <= {12'd0, clocks[19:16]};
        default:     reg_rdata <= '0;
      endcase
    end
  end

endmodule
