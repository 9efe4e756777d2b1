// Ducaro control reference model

module ducaro_ctrl_model #(
  parameter int QUALIFY_CYCLES = 256,
  parameter int SYNC_STAGES    = 2
) (
  input  logic       CLK_XO,
  input  logic       RST_N,
  input  logic       EN,
  input  logic [4:0] TRIM,
  input  logic       TRIM_WE,
  input  logic       AMP_OK,
  output logic [4:0] code,
  output logic       ready,
  output logic       clock_high
);

  logic       live;
  logic [4:0] written;
  logic [4:0] held_code;
  int         edges;
  int         held;
  int         requests;
  int         acknowledged;
  bit         load_due;
  bit         amp_history [SYNC_STAGES];
  int         request_history [SYNC_STAGES];

  assign live = EN && RST_N;

  // Show the last write while not live
  assign code = live ? held_code : written;

  // Forget everything when not live
  task automatic clear();
    edges        = 0;
    held         = 0;
    requests     = 0;
    acknowledged = 0;
    load_due     = 0;
    ready        = 0;
    clock_high   = 0;
    foreach (amp_history[i]) amp_history[i] = 0;
    foreach (request_history[i]) request_history[i] = 0;
  endtask

  initial begin
    written   = '0;
    held_code = '0;
    clear();
  end

  always @(negedge EN or negedge RST_N) clear();

  always @(negedge RST_N) written = '0;

  // Hold the code on going live
  always @(posedge EN or posedge RST_N)
    if (EN && RST_N) held_code = written;

  // Take a write
  // A write counts as a new request only when none is outstanding.
  always @(posedge TRIM_WE) begin
    if (RST_N) written = TRIM;
    if (EN && RST_N && requests == acknowledged) requests++;
  end

  // Step on each CLK_XO edge
  always @(posedge CLK_XO)
    if (EN && RST_N) begin
      edges++;
      clock_high = ready;
      if (edges > SYNC_STAGES) step();
      for (int i = SYNC_STAGES - 1; i > 0; i--) begin
        amp_history[i]     = amp_history[i - 1];
        request_history[i] = request_history[i - 1];
      end
      amp_history[0]     = AMP_OK;
      request_history[0] = requests;
    end

  // Act on synchronised samples
  task automatic step();
    bit loading;
    bit pending;
    loading = load_due;
    if (loading) held_code = written;
    pending = request_history[SYNC_STAGES - 1] != acknowledged;
    if (pending) acknowledged = request_history[SYNC_STAGES - 1];
    load_due = pending;
    if (pending || loading || !amp_history[SYNC_STAGES - 1]) begin
      held  = 0;
      ready = 0;
    end else begin
      held++;
      if (held >= QUALIFY_CYCLES) ready = 1;
    end
  endtask

endmodule
