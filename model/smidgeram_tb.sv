// Self-checking testbench of the SmidgeRAM model at the corner of its parameter file.
`timescale 1ns/1ps

module smidgeram_tb;

  localparam real PERIOD_NS = 500.0;
  localparam real HALF_NS = 250.0;
  localparam real TIMING_TOLERANCE_NS = 0.01;  // the model's delays are rounded to 1 ps
  localparam real TIME_LIMIT_NS = 2.0e6;

  real vdd = 0.0;
  real vdda = 0.0;
  real vss = 0.0;
  logic clk = 1'b0;
  logic clock_unknown = 1'b0;
  logic clock_cut = 1'b0;
  logic ce = 1'b0;
  logic we = 1'b0;
  logic [5:0] a = '0;
  logic [3:0] d = '0;
  logic [3:0] q;
  wire dut_clk = clock_unknown ? 1'bx : (clock_cut ? 1'b0 : clk);

  int failures = 0;
  real expected_access_ns;
  real measured_access_ns = 0.0;

  smidgeram dut (
    .VDD(vdd), .VDDA(vdda), .VSS(vss), .CLK(dut_clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q)
  );

  // CLOCK
  // Low for the first half of each cycle, so inputs set at the start of a cycle are 250 ns from both edges.
  always #(HALF_NS) clk = ~clk;

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "smidgeram_tb: time limit of %.0f ns reached", TIME_LIMIT_NS);
  end

  // CHECKS
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_word(input int word, input logic [3:0] expected, input string what);
    check(dut.memory[word] === expected,
          $sformatf("%s: word %0d holds %b, expected %b", what, word, dut.memory[word], expected));
  endtask

  task automatic check_q(input logic [3:0] expected, input string what);
    check(q === expected, $sformatf("%s: Q is %b, expected %b", what, q, expected));
  endtask

  task automatic check_warnings(input int warnings_before, input int expected, input string what);
    check(dut.warnings - warnings_before == expected,
          $sformatf("%s: %0d model warnings, expected %0d", what, dut.warnings - warnings_before, expected));
  endtask

  // CYCLES
  // Every task starts at the beginning of a cycle and returns at the beginning of the next one.
  task automatic drive(input logic ce_in, input logic we_in, input logic [5:0] a_in, input logic [3:0] d_in);
    ce = ce_in;
    we = we_in;
    a = a_in;
    d = d_in;
  endtask

  task automatic cycle(input logic ce_in, input logic we_in, input logic [5:0] a_in, input logic [3:0] d_in);
    drive(ce_in, we_in, a_in, d_in);
    #(PERIOD_NS);
  endtask

  task automatic idle();
    cycle(1'b0, 1'b0, a, d);
  endtask

  task automatic write(input logic [5:0] address, input logic [3:0] data);
    cycle(1'b1, 1'b1, address, data);
  endtask

  task automatic read(input logic [5:0] address, input logic [3:0] expected);
    drive(1'b1, 1'b0, address, d);
    #(PERIOD_NS - 1.0);
    check_q(expected, $sformatf("read of word %0d", address));
    #1.0;
  endtask

  function automatic logic [3:0] checkerboard(input int word, input bit inverse);
    return (word % 2 == 0) ^ inverse ? 4'b0101 : 4'b1010;
  endfunction

  // The access time worked out again from the parameter set, one stage at a time, at the 10 fF Q load
  function automatic real stage_sum_ns(input real supply_v);
    real net_ua, kicked_v, ground_ns, discharge_ns, rbl_fall_ns, buffer_ns, merge_ns, output_ns;
    net_ua = dut.READ_CURRENT_UA - dut.KEEPER_CURRENT_UA;
    ground_ns = dut.READ_GROUND_LAG_NS;
    kicked_v = supply_v - supply_v * dut.RBL_GROUND_COUPLING_FF / dut.RBL_CAPACITANCE_FF;
    discharge_ns = kicked_v > dut.TRIP_POINT_V ? dut.RBL_CAPACITANCE_FF * (kicked_v - dut.TRIP_POINT_V) / net_ua : 0.0;
    rbl_fall_ns = dut.RBL_CAPACITANCE_FF * supply_v / net_ua;
    buffer_ns = dut.READ_BUFFER_DELAY_NS + dut.READ_BUFFER_SLOPE * rbl_fall_ns;
    merge_ns = dut.MERGE_DELAY_NS
               + dut.MERGE_SLOPE * (dut.READ_BUFFER_EDGE_NS + dut.READ_BUFFER_EDGE_SLOPE * rbl_fall_ns);
    output_ns = dut.OUTPUT_DELAY_NS + dut.OUTPUT_RESISTANCE_MOHM * 10.0;
    return ground_ns + discharge_ns + buffer_ns + merge_ns + output_ns;
  endfunction

  function automatic logic [3:0] mixed(input int word);
    return 4'(word) ^ {2'(word >> 4), 2'(word >> 4)};
  endfunction

  // SEQUENCE
  initial begin
    int warnings_before;
    int clean_warnings;
    real edge_at;
    real q_at;

    vdd = dut.SUPPLY_V;
    vdda = dut.SUPPLY_V;
    expected_access_ns = stage_sum_ns(dut.SUPPLY_V);
    $display("smidgeram_tb: parameter set at %.3f V and %.1f C", dut.SUPPLY_V, dut.TEMPERATURE_C);

    // STANDBY
    check(dut.standby_current_na == 256 * dut.CELL_LEAKAGE_NA + 16 * dut.COLUMN_LEAKAGE_NA
                                    + dut.DRIVER_LEAKAGE_NA, "standby current");
    idle();

    // BOTH POLARITIES
    for (int pass = 0; pass < 4; pass++) begin
      for (int word = 0; word < 64; word++)
        write(word, pass < 2 ? {4{pass[0]}} : checkerboard(word, pass[0]));
      for (int word = 0; word < 64; word++)
        read(word, pass < 2 ? {4{pass[0]}} : checkerboard(word, pass[0]));
    end

    // WORDS WHOSE BITS DIFFER
    for (int word = 0; word < 64; word++)
      write(word, mixed(word));
    for (int word = 0; word < 64; word++)
      check_word(word, mixed(word), "mixed words after writing");
    for (int word = 63; word >= 0; word--)
      read(word, mixed(word));

    // CE LOW
    cycle(1'b0, 1'b1, 5, ~mixed(5));
    check_word(5, mixed(5), "write with CE low");
    check_q(mixed(0), "write with CE low");
    cycle(1'b0, 1'b0, 6, 4'b0000);
    check_q(mixed(0), "read with CE low");

    // WRITE THEN READ, AND WRITES LEAVE Q
    write(37, 4'b1001);
    read(37, 4'b1001);
    write(37, 4'b0110);
    read(37, 4'b0110);
    write(38, 4'b1111);
    check_q(4'b0110, "Q after a later write");

    // BACK-TO-BACK READS OF OPPOSITE DATA
    write(0, 4'b0000);
    write(63, 4'b1111);
    write(21, 4'b1010);
    write(42, 4'b0101);
    read(0, 4'b0000);
    read(63, 4'b1111);
    read(0, 4'b0000);
    read(21, 4'b1010);
    read(42, 4'b0101);

    // READ TIMING
    // A 1111 read after a 0000 read, probed just either side of RWL rising and of Q taking the word.
    read(0, 4'b0000);
    drive(1'b1, 1'b0, 63, d);
    #(HALF_NS);
    edge_at = $realtime;
    #1.0;
    check_q(4'bxxxx, "Q just after a read starts");
    #(dut.CLOCK_TO_RWL_NS - 1.0 - TIMING_TOLERANCE_NS);
    check(dut.rwl === 1'b0, "RWL low before its time");
    #(2 * TIMING_TOLERANCE_NS);
    check(dut.rwl === 1'b1, "RWL high after its time");
    #(expected_access_ns - 2 * TIMING_TOLERANCE_NS);
    check_q(4'bxxxx, "Q just before the access time");
    #(2 * TIMING_TOLERANCE_NS);
    check_q(4'b1111, "Q just after the access time");
    q_at = $realtime - TIMING_TOLERANCE_NS;
    measured_access_ns = dut.access_ns;
    check(measured_access_ns > expected_access_ns - TIMING_TOLERANCE_NS
          && measured_access_ns < expected_access_ns + TIMING_TOLERANCE_NS,
          $sformatf("access time %.4f ns, expected %.4f ns", measured_access_ns, expected_access_ns));
    #(edge_at + HALF_NS + 1.0 - $realtime);
    check(dut.rwl === 1'b0, "RWL low after the CLK fall");
    check_q(4'b1111, "Q after the CLK fall");
    $display("smidgeram_tb: CLK to Q %.3f ns", q_at - edge_at);
    ce = 1'b0;
    #(PERIOD_NS - 1.0);
    clean_warnings = dut.warnings;
    check(clean_warnings == 0, $sformatf("%0d model warnings in the clean sequence", clean_warnings));

    // UNKNOWN ADDRESS BIT ON A WRITE
    write(1, 4'b0001);
    write(2, 4'b0011);
    write(3, 4'b1100);
    write(4, 4'b0101);
    warnings_before = dut.warnings;
    write(6'b00001x, 4'b1111);
    check_warnings(warnings_before, 1, "write with A[0] unknown");
    check_word(2, 4'bxxxx, "write with A[0] unknown");
    check_word(3, 4'bxxxx, "write with A[0] unknown");
    check_word(1, 4'b0001, "write with A[0] unknown");
    check_word(4, 4'b0101, "write with A[0] unknown");

    // FLOATING DATA BIT
    warnings_before = dut.warnings;
    write(10, 4'b1z01);
    check_warnings(warnings_before, 1, "write with D[2] floating");
    check_word(10, 4'b1x01, "write with D[2] floating");

    // UNKNOWN WE AND CE
    write(20, 4'b0110);
    read(0, 4'b0000);
    warnings_before = dut.warnings;
    cycle(1'b1, 1'bx, 20, 4'b1001);
    check_warnings(warnings_before, 1, "access with WE unknown");
    check_word(20, 4'bxxxx, "access with WE unknown");
    check_q(4'bxxxx, "access with WE unknown");

    write(22, 4'b0011);
    write(23, 4'b1110);
    read(23, 4'b1110);
    warnings_before = dut.warnings;
    cycle(1'bx, 1'b0, 22, 4'b0000);
    check_warnings(warnings_before, 1, "read with CE unknown");
    check_word(22, 4'b0011, "read with CE unknown");
    check_q(4'bxxxx, "read with CE unknown");

    read(23, 4'b1110);
    warnings_before = dut.warnings;
    cycle(1'bx, 1'b1, 22, 4'b0000);
    check_warnings(warnings_before, 1, "write with CE unknown");
    check_word(22, 4'bxxxx, "write with CE unknown");
    check_q(4'b1110, "write with CE unknown");

    // UNKNOWN ADDRESS BIT ON A READ
    warnings_before = dut.warnings;
    cycle(1'b1, 1'b0, 6'bx10111, 4'b0000);
    check_warnings(warnings_before, 1, "read with A[5] unknown");
    check_q(4'bxxxx, "read with A[5] unknown");
    check_word(23, 4'b1110, "read with A[5] unknown");

    // UNKNOWN ADDRESS WITH CE LOW
    warnings_before = dut.warnings;
    cycle(1'b0, 1'bx, 6'bxxxxxx, 4'bzzzz);
    check_warnings(warnings_before, 0, "unknown inputs with CE low");
    check_word(23, 4'b1110, "unknown inputs with CE low");

    // UNKNOWN CLOCK
    // CLK goes unknown for 10 ns in its low half while a write is set up.
    write(30, 4'b1011);
    warnings_before = dut.warnings;
    drive(1'b1, 1'b1, 30, 4'b0100);
    #100.0;
    clock_unknown = 1'b1;
    #10.0;
    clock_unknown = 1'b0;
    #1.0;
    check_warnings(warnings_before, 1, "CLK unknown");
    check_word(30, 4'bxxxx, "CLK unknown");
    #(PERIOD_NS - 111.0);
    check_word(30, 4'b0100, "write after CLK unknown");

    // SETUP AND HOLD
    write(12, 4'b0110);
    write(13, 4'b1001);
    warnings_before = dut.warnings;
    drive(1'b1, 1'b1, 12, 4'b1111);
    #(HALF_NS - 20.0);
    a = 13;
    #(HALF_NS + 20.0);
    check_warnings(warnings_before, 1, "A[0] changed 20 ns before the edge");
    check_word(12, 4'bxxxx, "A[0] changed 20 ns before the edge");
    check_word(13, 4'bxxxx, "A[0] changed 20 ns before the edge");

    warnings_before = dut.warnings;
    drive(1'b1, 1'b1, 14, 4'b1001);
    #(HALF_NS + 20.0);
    d = 4'b0001;
    #(HALF_NS - 20.0);
    check_warnings(warnings_before, 1, "D[3] changed 20 ns after the edge");
    check_word(14, 4'bx001, "D[3] changed 20 ns after the edge");

    // READ CUT SHORT BY THE CLK FALL
    // The clock is pulled low 5 ns after it rises, before RWL.
    write(15, 4'b1100);
    warnings_before = dut.warnings;
    drive(1'b1, 1'b0, 15, d);
    #(HALF_NS + 5.0);
    clock_cut = 1'b1;
    #(HALF_NS - 5.0);
    clock_cut = 1'b0;
    check_warnings(warnings_before, 1, "read cut short");
    check(dut.rwl === 1'b0, "RWL after a read cut short");
    check_q(4'bxxxx, "read cut short");
    read(15, 4'b1100);

    // SUPPLY BETWEEN RETENTION AND 0.55 V
    write(40, 4'b0000);
    write(41, 4'b1101);
    vdd = 0.50;
    vdda = 0.50;
    warnings_before = dut.warnings;
    write(40, 4'b1010);
    check_warnings(warnings_before, 1, "write at 0.50 V");
    check_word(40, 4'bxxxx, "write at 0.50 V");
    check(dut.supply_noted, "note on running away from the characterised supply");
    warnings_before = dut.warnings;
    read(41, 4'bxxxx);
    check_warnings(warnings_before, 1, "read at 0.50 V");
    check_word(41, 4'b1101, "word kept at 0.50 V");
    vdd = dut.SUPPLY_V;
    vdda = dut.SUPPLY_V;
    read(41, 4'b1101);

    // VDDA ALONE OUT OF RANGE
    vdda = 0.70;
    warnings_before = dut.warnings;
    write(41, 4'b0010);
    check_warnings(warnings_before, 1, "write with VDDA at 0.70 V");
    check_word(41, 4'bxxxx, "write with VDDA at 0.70 V");
    vdda = dut.SUPPLY_V;

    // SUPPLY BELOW RETENTION
    write(45, 4'b0111);
    warnings_before = dut.warnings;
    vdd = 0.40;
    vdda = 0.40;
    idle();
    check_warnings(warnings_before, 1, "supply at 0.40 V");
    for (int word = 0; word < 64; word++)
      check_word(word, 4'bxxxx, "supply at 0.40 V");
    vdd = dut.SUPPLY_V;
    vdda = dut.SUPPLY_V;
    idle();
    warnings_before = dut.warnings;
    write(45, 4'b0111);
    read(45, 4'b0111);
    check_warnings(warnings_before, 0, "access after the supply returns");

    // RESULTS
    $display("access_ns = %.4f", measured_access_ns);
    $display("standby_na = %.4f", dut.standby_current_na);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "smidgeram_tb: %0d failures", failures);
    $finish;
  end

endmodule
