// Real-number model of the SmidgeRAM macro, compiled with -I model/params/<corner>.
`timescale 1ns/1ps

module smidgeram #(
  parameter real Q_LOAD_FF = 10.0
) (
  input  real        VDD,
  input  real        VDDA,
  input  real        VSS,
  input  logic       CLK,
  input  logic       CE,
  input  logic       WE,
  input  logic [5:0] A,
  input  logic [3:0] D,
  output logic [3:0] Q
);

  `include "smidgeram_parameters.svh"

  // OPERATING LIMITS
  localparam real SUPPLY_MIN_V = 0.55;
  localparam real SUPPLY_MAX_V = 0.65;
  localparam real RETENTION_V = 0.45;        // lowest supply simulated holding every bit at every corner
  localparam real SUPPLY_ROUNDING_V = 1e-6;  // keeps a supply of exactly 0.55 or 0.65 V in range after VDD - VSS
  localparam real SUPPLY_NOTE_V = 0.01;
  localparam real SETUP_NS = 40.0;
  localparam real HOLD_NS = 40.0;

  // INPUT POSITIONS
  localparam int CE_PIN = 11;
  localparam int WE_PIN = 10;
  localparam int A_LSB = 4;
  localparam int PINS = 12;

  // STORAGE AND RESULTS
  logic [3:0] memory [0:63];
  logic rwl = 1'b0;
  real access_ns = 0.0;
  real standby_current_na = 256 * CELL_LEAKAGE_NA + 16 * COLUMN_LEAKAGE_NA + DRIVER_LEAKAGE_NA;
  int warnings = 0;

  // INPUT LATCHES
  logic [PINS-1:0] pins, pins_before, latched;
  real changed_ns [0:PINS-1];
  real edge_ns = -1.0e9;
  logic clk_before = 1'b0;  // taken as low before its first event, so a clock driven from time zero starts cleanly

  // READ IN FLIGHT
  int read_number = 0;
  int rwl_due = 0;
  int q_due = 0;
  bit read_pending = 1'b0;
  logic [5:0] read_address;
  real read_access_ns;

  bit supply_noted = 1'b0;
  bit below_retention = 1'b0;

  assign pins = {CE, WE, A, D};

  initial begin
    for (int pin = 0; pin < PINS; pin++)
      changed_ns[pin] = -1.0e9;
    if (READ_CURRENT_UA <= KEEPER_CURRENT_UA)
      $fatal(1, "smidgeram: keeper current %.3f uA is not below the read current %.3f uA, so no read ends",
             KEEPER_CURRENT_UA, READ_CURRENT_UA);
    $display("smidgeram: standby current %.4f nA at %.3f V and %.1f C", standby_current_na, SUPPLY_V,
             TEMPERATURE_C);
  end

  // MESSAGES
  // Messages carry no equals sign, because the agreement harness reads every "name = number" line.
  task automatic warn(input string message);
    warnings++;
    $display("WARNING: smidgeram at %.3f ns: %s", $realtime, message);
  endtask

  function automatic string pin_name(input int pin);
    if (pin == CE_PIN) return "CE";
    if (pin == WE_PIN) return "WE";
    if (pin >= A_LSB) return $sformatf("A[%0d]", pin - A_LSB);
    return $sformatf("D[%0d]", pin);
  endfunction

  function automatic string pin_list(input logic [PINS-1:0] selected);
    string names = "";
    for (int pin = PINS - 1; pin >= 0; pin--)
      if (selected[pin] === 1'b1)
        names = {names, names == "" ? "" : " ", pin_name(pin)};
    return names;
  endfunction

  // SUPPLY AND TIMING
  function automatic bit in_range(input real supply_v);
    return supply_v >= SUPPLY_MIN_V - SUPPLY_ROUNDING_V && supply_v <= SUPPLY_MAX_V + SUPPLY_ROUNDING_V;
  endfunction

  function automatic bit supplies_in_range();
    return in_range(VDD - VSS) && in_range(VDDA - VSS);
  endfunction

  // RWL to Q as the sum of the read's stages. RBL is precharged to VDDA, so its swing is taken from the
  // array supply. By the time RGND is down its fall has coupled RBL part of the way to the trip point, and
  // the cell discharges the rest. The read buffer switches in the tail below the trip point, so its delay
  // and its output edge grow with RBL's fall time.
  function automatic real access_time_ns();
    real supply_v, net_ua, start_v, discharge_ns, rbl_fall_ns, rd_rise_ns;
    supply_v = VDDA - VSS;
    net_ua = READ_CURRENT_UA - KEEPER_CURRENT_UA;
    start_v = supply_v * (1.0 - RBL_GROUND_COUPLING_FF / RBL_CAPACITANCE_FF);
    discharge_ns = start_v > TRIP_POINT_V ? RBL_CAPACITANCE_FF * (start_v - TRIP_POINT_V) / net_ua : 0.0;
    rbl_fall_ns = RBL_CAPACITANCE_FF * supply_v / net_ua;
    rd_rise_ns = READ_BUFFER_EDGE_NS + READ_BUFFER_EDGE_SLOPE * rbl_fall_ns;
    return READ_GROUND_LAG_NS
           + discharge_ns
           + READ_BUFFER_DELAY_NS + READ_BUFFER_SLOPE * rbl_fall_ns
           + MERGE_DELAY_NS + MERGE_SLOPE * rd_rise_ns
           + OUTPUT_DELAY_NS + OUTPUT_RESISTANCE_MOHM * Q_LOAD_FF;
  endfunction

  function automatic real delay_to(input real at_ns);
    return at_ns > $realtime ? at_ns - $realtime : 0.0;
  endfunction

  // ADDRESS AND DATA
  function automatic bit may_address(input logic [5:0] address, input int word);
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (!$isunknown(address[bit_index]) && address[bit_index] != word[bit_index])
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic logic [3:0] z_as_x(input logic [3:0] data);
    logic [3:0] stored = data;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ($isunknown(data[bit_index]))
        stored[bit_index] = 1'bx;
    return stored;
  endfunction

  // Inputs that can change the outcome of an access: CE always, WE and A once CE may be high,
  // and D once a write is possible.
  function automatic logic [PINS-1:0] relevant_pins(input logic [PINS-1:0] inputs);
    logic [PINS-1:0] mask = '0;
    mask[CE_PIN] = 1'b1;
    if (inputs[CE_PIN] !== 1'b0)
      mask[WE_PIN:A_LSB] = '1;
    if (inputs[CE_PIN] !== 1'b0 && inputs[WE_PIN] !== 1'b0)
      mask[A_LSB-1:0] = '1;
    return mask;
  endfunction

  // ACCESS
  task automatic access(input logic [PINS-1:0] inputs, input real at_edge_ns);
    logic ce;
    logic we;
    logic [5:0] address;
    logic [3:0] data;
    bit write_possible, write_certain, read_possible, read_certain, supply_good;

    ce = inputs[CE_PIN];
    we = inputs[WE_PIN];
    address = inputs[WE_PIN-1:A_LSB];
    data = inputs[A_LSB-1:0];
    write_possible = ce !== 1'b0 && we !== 1'b0;
    write_certain = ce === 1'b1 && we === 1'b1;
    read_possible = ce !== 1'b0 && we !== 1'b1;
    read_certain = ce === 1'b1 && we === 1'b0;
    supply_good = supplies_in_range();

    if ((write_possible || read_possible) && !supply_good)
      warn($sformatf("VDD %.3f V and VDDA %.3f V above VSS, outside %.2f to %.2f V at an access, so the %s",
                     VDD - VSS, VDDA - VSS, SUPPLY_MIN_V, SUPPLY_MAX_V,
                     write_possible ? "written word is unknown" : "read gives an unknown Q"));

    // WRITE
    if (write_possible)
      for (int word = 0; word < 64; word++)
        if (may_address(address, word))
          memory[word] = (write_certain && supply_good && !$isunknown(address)) ? z_as_x(data) : 4'bxxxx;

    // READ
    if (read_possible) begin
      read_number++;
      read_pending = 1'b0;
      Q = 4'bxxxx;
      if (read_certain)
        rwl_due <= #(delay_to(at_edge_ns + CLOCK_TO_RWL_NS)) read_number;
      if (read_certain && supply_good && !$isunknown(address)) begin
        read_address = address;
        read_access_ns = access_time_ns();
        read_pending = 1'b1;
        q_due <= #(delay_to(at_edge_ns + CLOCK_TO_RWL_NS + read_access_ns)) read_number;
      end
    end
  endtask

  // CLOCK EDGES
  task automatic clock_rise();
    logic [PINS-1:0] late = '0;
    logic [PINS-1:0] relevant;
    logic [PINS-1:0] relevant_inputs;

    edge_ns = $realtime;
    latched = pins;
    for (int pin = 0; pin < PINS; pin++)
      if (edge_ns - changed_ns[pin] < SETUP_NS) begin
        late[pin] = 1'b1;
        latched[pin] = 1'bx;
      end
    relevant = relevant_pins(latched);

    // Icarus 13 gives $isunknown of an expression such as pins & relevant as 1 whatever its value,
    // so the masked inputs go through a variable.
    relevant_inputs = pins & relevant;
    if ($isunknown(relevant_inputs))
      warn($sformatf("unknown input at the rising CLK edge (CE %b, WE %b, A %b, D %b)",
                     CE, WE, A, D));
    if (|(late & relevant))
      warn($sformatf("%s changed less than %.0f ns before the rising CLK edge and is taken as unknown",
                     pin_list(late & relevant), SETUP_NS));

    if (!supply_noted && (VDD - VSS - SUPPLY_V > SUPPLY_NOTE_V || VDD - VSS - SUPPLY_V < -SUPPLY_NOTE_V)) begin
      supply_noted = 1'b1;
      $display("NOTE: smidgeram runs at %.3f V, and its timing and standby are characterised at %.3f V",
               VDD - VSS, SUPPLY_V);
    end

    access(latched, edge_ns);
  endtask

  // The output latch closes when REN falls after the CLK fall, so a read that has not
  // reached Q by the CLK fall is taken as lost.
  task automatic clock_fall();
    rwl = 1'b0;
    if (read_pending) begin
      read_pending = 1'b0;
      read_number++;
      Q = 4'bxxxx;
      warn("CLK fell before the read reached Q, so Q is unknown");
    end
  endtask

  // An unknown clock may have risen, so the access it may have started is taken with CE unknown.
  task automatic possible_rise();
    logic [PINS-1:0] inputs = pins;
    if (inputs[CE_PIN] !== 1'b0)
      inputs[CE_PIN] = 1'bx;
    access(inputs, $realtime);
  endtask

  always @(CLK) begin
    if (clk_before === 1'b0 && CLK === 1'b1)
      clock_rise();
    else if (clk_before === 1'b1 && CLK === 1'b0)
      clock_fall();
    else if ($isunknown(CLK)) begin
      warn($sformatf("CLK is %b, so an access may have started", CLK));
      if (clk_before === 1'b1)
        clock_fall();
      else
        possible_rise();
    end else if (CLK === 1'b1) begin
      warn("CLK rose from an unknown level, so an access may have started");
      possible_rise();
    end
    clk_before = CLK;
  end

  // HOLD
  // An input that moves within the hold time may reach the latch, so the access is taken again
  // with that input unknown.
  always @(pins) begin : hold_check
    logic [PINS-1:0] changed;
    logic [PINS-1:0] late;

    for (int pin = 0; pin < PINS; pin++) begin
      changed[pin] = pins[pin] !== pins_before[pin];
      if (changed[pin])
        changed_ns[pin] = $realtime;
    end
    pins_before = pins;

    if ($realtime - edge_ns < HOLD_NS) begin
      for (int pin = 0; pin < PINS; pin++)
        if (changed[pin])
          latched[pin] = 1'bx;
      late = changed & relevant_pins(latched);
      if (|late) begin
        warn($sformatf("%s changed less than %.0f ns after the rising CLK edge and is taken as unknown",
                       pin_list(late), HOLD_NS));
        access(latched, edge_ns);
      end
    end
  end

  // READ TIMING
  always @(rwl_due)
    if (rwl_due == read_number && CLK === 1'b1)
      rwl = 1'b1;

  always @(q_due)
    if (q_due == read_number && read_pending) begin
      read_pending = 1'b0;
      if (!supplies_in_range()) begin
        Q = 4'bxxxx;
        warn("supply left its range during the read, so Q is unknown");
      end else begin
        Q = memory[read_address];
        access_ns = read_access_ns;
        $display("smidgeram: read A %0d gives Q %b, RWL to Q %.3f ns, CLK to Q %.3f ns", read_address, Q,
                 access_ns, CLOCK_TO_RWL_NS + access_ns);
      end
    end

  // RETENTION
  // Both supplies count. The retention bench dips VDD and VDDA together to 0.45 V with CLK stopped low and every
  // input low: at every corner all 256 bits held, every word line and HS stayed within 0.53 mV of VSS, and the
  // four words read back after it were right. Below 0.45 V nothing was simulated, so every word is unknown.
  // Time zero is left out, since the array powers up unknown and the supplies may settle in any order.
  always @(VDD, VDDA, VSS)
    if (VDD - VSS < RETENTION_V || VDDA - VSS < RETENTION_V) begin
      if (!below_retention && $realtime > 0)
        warn($sformatf("VDD %.3f V or VDDA %.3f V above VSS is below the retention supply %.2f V, so every word is unknown",
                       VDD - VSS, VDDA - VSS, RETENTION_V));
      below_retention = 1'b1;
      for (int word = 0; word < 64; word++)
        memory[word] = 4'bxxxx;
    end else
      below_retention = 1'b0;

endmodule
