// =============================================================================
// dq_rx_fifo.sv   Receive FIFO from rx_ck250 to clk
// =============================================================================

module dq_rx_fifo #(
  parameter int unsigned Depth      = 8,
  parameter int unsigned StartLevel = 4
) (
  // write side
  input  logic        wclk,
  input  logic        wrst_n,
  input  logic        write,
  input  logic [15:0] wdata,

  // read side
  input  logic        rclk,
  input  logic        rrst_n,
  output logic [15:0] rdata,
  output logic        rvalid
);

  localparam int unsigned Bits = $clog2(Depth);

  logic [15:0]   memory [Depth];
  logic [Bits:0] wptr, wptr_gray, wgray_sync;
  logic [Bits:0] rptr, rptr_gray, rgray_sync;

  function automatic logic [Bits:0] to_gray(logic [Bits:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [Bits:0] from_gray(logic [Bits:0] gray);
    logic [Bits:0] value;
    value[Bits] = gray[Bits];
    for (int i = int'(Bits) - 1; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // Write side
  // ---------------------------------------------------------------------------

  logic full;

  // write is high on every other wclk edge, so full is taken from the Gray
  // pointers on the edges between writes and holds through a write. That
  // keeps the pointer compare off the write enable of every entry, and the
  // read pointer it sees only lags, which overstates the level.
  always_ff @(posedge wclk or negedge wrst_n) begin
    if (!wrst_n)     full <= 1'b0;
    else if (!write) full <= (wptr_gray == {~rgray_sync[Bits:Bits-1], rgray_sync[Bits-2:0]});
  end

  always_ff @(posedge wclk or negedge wrst_n) begin
    if (!wrst_n) begin
      wptr      <= '0;
      wptr_gray <= '0;
    end else if (write && !full) begin
      wptr      <= wptr + 1'b1;
      wptr_gray <= to_gray(wptr + 1'b1);
    end
  end

  always_ff @(posedge wclk) begin
    if (write && !full) memory[wptr[Bits-1:0]] <= wdata;
  end

  dq_sync #(.Width(Bits+1)) u_rptr_sync (
    .clk(wclk), .rst_n(wrst_n), .d(rptr_gray), .q(rgray_sync)
  );

  // ---------------------------------------------------------------------------
  // Read side
  // ---------------------------------------------------------------------------

  // Reading starts from half full and goes on every clock until empty, so the
  // pointers' round trip through both synchronisers keeps an entry spare at
  // every phase of rx_ck250.
  logic [Bits:0] wptr_seen, level;
  logic          reading;
  logic          take;

  dq_sync #(.Width(Bits+1)) u_wptr_sync (
    .clk(rclk), .rst_n(rrst_n), .d(wptr_gray), .q(wgray_sync)
  );

  assign wptr_seen = from_gray(wgray_sync);
  assign level     = wptr_seen - rptr;
  assign take      = (reading || level >= (Bits+1)'(StartLevel)) && level != '0;

  always_ff @(posedge rclk or negedge rrst_n) begin
    if (!rrst_n) begin
      rptr      <= '0;
      rptr_gray <= '0;
      reading   <= 1'b0;
      rvalid    <= 1'b0;
      rdata     <= '0;
    end else begin
      rvalid <= take;
      if (take) begin
        rdata     <= memory[rptr[Bits-1:0]];
        rptr      <= rptr + 1'b1;
        rptr_gray <= to_gray(rptr + 1'b1);
        reading   <= 1'b1;
      end else if (level == '0) begin
        reading <= 1'b0;
      end
    end
  end

endmodule
