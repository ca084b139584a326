// Read access of the SmidgeRAM model on the sequence of the transistor read_access bench.
`timescale 1ns/1ps

module agreement_tb;

  // CLK stays high for 1 us, four times as long as at 2 MHz, so that a slow parameter set still ends its
  // read and its access time is measured in full. smidgeram_tb checks the reads at 2 MHz.
  localparam real PERIOD_NS = 2000.0;
  localparam real HALF_NS = 1000.0;
  localparam real TIME_LIMIT_NS = 1.0e5;

  real vdd = 0.0;
  real vdda = 0.0;
  real vss = 0.0;
  logic clk = 1'b0;
  logic ce = 1'b0;
  logic we = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0;
  logic [3:0] q;

  bit measuring = 1'b0;
  real clk_rise_ns = -1.0;
  real rwl_rise_ns = -1.0;
  real q_change_ns = -1.0;
  int failures = 0;

  smidgeram dut (
    .VDD(vdd), .VDDA(vdda), .VSS(vss), .CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q)
  );

  // Every line printed here, and by the model, stays free of an equals sign apart from the three
  // results, because the harness reads each "name = number" line as a figure.
  always #(HALF_NS) clk = ~clk;

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "agreement_tb: time limit of %.0f ns reached", TIME_LIMIT_NS);
  end

  // MEASUREMENT
  // From RWL rising, and from CLK rising, to the last change of Q within the measured read.
  always @(posedge clk)
    if (measuring)
      clk_rise_ns = $realtime;

  always @(posedge dut.rwl)
    if (measuring)
      rwl_rise_ns = $realtime;

  always @(q)
    if (measuring && rwl_rise_ns >= 0.0)
      q_change_ns = $realtime;

  // CYCLES
  task automatic cycle(input logic ce_in, input logic we_in, input logic [5:0] a_in, input logic [3:0] d_in);
    ce = ce_in;
    we = we_in;
    a = a_in;
    d = d_in;
    #(PERIOD_NS);
  endtask

  task automatic expect_q(input logic [3:0] expected, input string what);
    if (q !== expected) begin
      failures++;
      $display("FAIL: %s gave Q %b, expected %b", what, q, expected);
    end
  endtask

  // SEQUENCE
  // Row 0 holds 0000 and row 1 holds 1111, then word 0 (row 0) is read and word 4 (row 1) after it.
  initial begin
    vdd = dut.SUPPLY_V;
    vdda = dut.SUPPLY_V;
    cycle(1'b0, 1'b0, 0, 4'b0000);
    for (int word = 0; word < 4; word++)
      cycle(1'b1, 1'b1, word, 4'b0000);
    for (int word = 4; word < 8; word++)
      cycle(1'b1, 1'b1, word, 4'b1111);
    cycle(1'b0, 1'b0, 0, 4'b0000);

    cycle(1'b1, 1'b0, 0, 4'b0000);
    expect_q(4'b0000, "read of word 0");
    measuring = 1'b1;
    cycle(1'b1, 1'b0, 4, 4'b0000);
    measuring = 1'b0;
    expect_q(4'b1111, "read of word 4");
    cycle(1'b0, 1'b0, 0, 4'b0000);

    if (clk_rise_ns < 0.0 || rwl_rise_ns < 0.0 || q_change_ns < 0.0) begin
      failures++;
      $display("FAIL: CLK or RWL never rose, or Q never changed after it, in the read of word 4");
    end
    if (dut.warnings != 0) begin
      failures++;
      $display("FAIL: the model gave %0d warnings", dut.warnings);
    end
    if (failures != 0)
      $fatal(1, "agreement_tb: %0d failures", failures);

    $display("model_access_ns = %.4f", q_change_ns - rwl_rise_ns);
    $display("model_clock_to_q_ns = %.4f", q_change_ns - clk_rise_ns);
    $display("model_standby_na = %.4f", dut.standby_current_na);
    $finish;
  end

endmodule
