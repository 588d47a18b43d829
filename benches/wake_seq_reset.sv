`timescale 1ns / 1ps

module wake_seq_reset #(
    parameter int STRETCH = 100
);

  localparam realtime PERIOD = 38.46;
  localparam int ORDERS = 7;
  localparam int CASES = ORDERS * 8;

  logic [CASES-1:0] clk, rst_n, en;
  wire [CASES-1:0] bias_en, amp_en, out_en, ready;
  logic [CASES-1:0] counting, seen, awake;
  int unknowns, checked, fails;

  // event times of rst_n low, en set and clk start for each order
  function automatic realtime slot(int order, int event_index);
    int sequence_of[6][3] = '{'{0, 1, 2}, '{0, 2, 1}, '{1, 0, 2}, '{1, 2, 0}, '{2, 0, 1}, '{2, 1, 0}};
    if (order == 6) return 10.0;
    return 10.0 + 15.0 * sequence_of[order][event_index];
  endfunction

  // every case starts with clk, rst_n and en unknown; rst_n low, en set and clk started come in
  // one of six orders or all at once, with en low or high, clk starting low or high, and rst_n
  // driven high first or not
  for (genvar index = 0; index < CASES; index++) begin : trial
    localparam int ORDER = index % ORDERS;
    localparam bit EN_LEVEL = (index / ORDERS) % 2;
    localparam bit CLK_LEVEL = (index / (2 * ORDERS)) % 2;
    localparam bit RST_HIGH_FIRST = (index / (4 * ORDERS)) % 2;
    // release phase against clk differs from case to case
    localparam realtime RELEASE = 70.0 + (index % 5) * 7.3;

    wake_seq dut (
        .clk(clk[index]),
        .rst_n(rst_n[index]),
        .en(en[index]),
        .bias_en(bias_en[index]),
        .amp_en(amp_en[index]),
        .out_en(out_en[index]),
        .ready(ready[index])
    );

    initial begin
      if (RST_HIGH_FIRST) begin
        #5 rst_n[index] = 1'b1;
      end
    end

    initial begin
      #(slot(ORDER, 0));
      rst_n[index] = 1'b0;
      counting[index] = 1'b1;
    end

    initial begin
      #(slot(ORDER, 1));
      en[index] = EN_LEVEL;
    end

    initial begin
      #(slot(ORDER, 2));
      clk[index] = CLK_LEVEL;
      forever #(PERIOD / 2) clk[index] = ~clk[index];
    end

    // release, en toggled twice, a second reset pulse
    initial begin
      #(RELEASE) rst_n[index] = 1'b1;
      #(STRETCH * PERIOD) en[index] = ~EN_LEVEL;
      #(STRETCH * PERIOD) en[index] = EN_LEVEL;
      #(STRETCH * PERIOD) rst_n[index] = 1'b0;
      #(3 * PERIOD) rst_n[index] = 1'b1;
    end

    // Icarus 13 gives $isunknown of a concatenation of genvar bit-selects as 1 whatever the
    // bits, so the outputs are gathered in a wire of their own first
    wire [3:0] state;
    assign state = {bias_en[index], amp_en[index], out_en[index], ready[index]};

    // outputs are read 1 ps after they change, since the registers' updates land one after
    // another within a time step and the mixture in between is no output state
    always begin
      @(state);
      #0.001;
      if (counting[index] === 1'b1 && $isunknown(state)) seen[index] = 1'b1;
      if (ready[index] === 1'b1) awake[index] = 1'b1;
    end
  end

  // one count for every clock period after rst_n's first fall with an output at X or Z; the
  // periods are timed here because a case's own clk may be unknown or not yet running
  initial begin
    unknowns = 0;
    checked = 0;
    seen = '0;
    counting = '0;
    awake = '0;
    #(PERIOD / 4);
    repeat (4 * STRETCH + 10) begin
      for (int index = 0; index < CASES; index++) begin
        if (counting[index] === 1'b1) begin
          checked++;
          if (seen[index] || $isunknown(bias_en[index]) || $isunknown(amp_en[index]) || $isunknown(out_en[index])
              || $isunknown(ready[index])) begin
            unknowns++;
            if (unknowns <= 20)
              $display("unknown output in case %0d at %0.2f ns: %b%b%b%b", index, $realtime, bias_en[index],
                       amp_en[index], out_en[index], ready[index]);
          end
        end
      end
      seen = '0;
      #(PERIOD);
    end

    fails = 0;
    for (int index = 0; index < CASES; index++) begin
      if (awake[index] !== 1'b1) fails++;
    end
    // with clean outputs every case must also have reached ready, or the stimulus went wrong
    if (fails > 0 && unknowns == 0)
      $fatal(1, "ready never rose in %0d of %0d cases, so the test did not run", fails, CASES);
    $display("checked %0d cycles in %0d cases", checked, CASES);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
