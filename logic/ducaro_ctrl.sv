// Ducaro control logic

module ducaro_ctrl (
  input  logic       CLK_XO,
  input  logic       RST_N,
  input  logic       EN,
  input  logic [4:0] TRIM,
  input  logic       TRIM_WE,
  input  logic       AMP_OK,
  output logic [4:0] CODE,
  output logic       CLK,
  output logic       READY
);

  localparam int unsigned QUALIFY_CYCLES = 256;

  logic       clear_n;
  logic [4:0] written;
  logic       request;
  logic [1:0] release_stages;
  logic       run_n;
  logic [1:0] amp_ok_stages;
  logic [1:0] request_stages;
  logic       acknowledge;
  logic       pending;
  logic       load;
  logic [7:0] count;
  logic       ready;
  logic       load_clock;
  logic       code_open;
  logic       gated_clock;
  logic       ready_fall;

  // Clear on EN or RST_N low
  assign clear_n = RST_N & EN;

  // Capture writes with no clock
  always_ff @(posedge TRIM_WE or negedge RST_N)
    if (!RST_N) written <= '0;
    else        written <= TRIM;

  // Raise a write request
  // A write flips the request only when none is outstanding, so that a
  // second write before the clock runs cannot cancel the first.
  always_ff @(posedge TRIM_WE or negedge clear_n)
    if (!clear_n) request <= 1'b0;
    else          request <= ~acknowledge;

  // Release reset on CLK_XO
  always_ff @(posedge CLK_XO or negedge clear_n)
    if (!clear_n) release_stages <= '0;
    else          release_stages <= {release_stages[0], 1'b1};

  assign run_n = release_stages[1];

  // Synchronise AMP_OK and the request
  always_ff @(posedge CLK_XO or negedge clear_n)
    if (!clear_n) begin
      amp_ok_stages  <= '0;
      request_stages <= '0;
    end else begin
      amp_ok_stages  <= {amp_ok_stages[0], AMP_OK};
      request_stages <= {request_stages[0], request};
    end

  assign pending = request_stages[1] ^ acknowledge;

  // Acknowledge, load and qualify
  // The acknowledge comes one cycle before the load pulse, so that a write
  // after it raises a new request and a write before it is in the code loaded.
  always_ff @(posedge CLK_XO or negedge run_n)
    if (!run_n) begin
      acknowledge <= 1'b0;
      load        <= 1'b0;
      count       <= '0;
      ready       <= 1'b0;
    end else begin
      load <= pending;
      if (pending) acknowledge <= request_stages[1];
      if (pending || load || !amp_ok_stages[1]) begin
        count <= '0;
        ready <= 1'b0;
      end else if (count == 8'(QUALIFY_CYCLES - 1)) begin
        ready <= 1'b1;
      end else begin
        count <= count + 8'd1;
      end
    end

  // Pulse the code latch
  sg13g2_lgcp_1 load_gate (
    .GCLK (load_clock),
    .CLK  (CLK_XO),
    .GATE (load)
  );

  // Hold the code
  // The latch is open while EN or RST_N is low, so that a write then reaches
  // CODE with no clock, and it closes on EN rising with the code of that time.
  assign code_open = ~clear_n | load_clock;

  always_latch
    if (code_open) CODE = written;

  // Gate the clock
  sg13g2_lgcp_1 clock_gate (
    .GCLK (gated_clock),
    .CLK  (CLK_XO),
    .GATE (ready)
  );

  // Copy READY on falling edges
  // This copy resets CLK to 0 and changes only while CLK_XO is low, so that
  // it never cuts a pulse of the gated clock.
  always_ff @(negedge CLK_XO or negedge run_n)
    if (!run_n) ready_fall <= 1'b0;
    else        ready_fall <= ready;

  assign CLK   = gated_clock & ready_fall;
  assign READY = ready;

endmodule
