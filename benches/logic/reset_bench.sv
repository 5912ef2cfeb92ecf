// ============================================================================
// reset_bench.sv   unknown-output check of dllx4_ctrl around reset
// ============================================================================
`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD        = 4.0;
    localparam int  HOLD_CYCLES   = 6;
    localparam int  RUN_CYCLES    = 400;
    localparam int  SECOND_CYCLES = 120;

    logic        clkdiv4 = 1'b0;
    logic        resetn;

    logic        early     = 1'b0;
    logic        halfearly = 1'b0;
    logic        inwin     = 1'b0;
    logic        fbdiv     = 1'b0;
    logic        dutyhi    = 1'b0;
    logic        dutylo    = 1'b0;

    logic [3:0]  regaddr  = 4'd0;
    logic        regwrite = 1'b0;
    logic        regread  = 1'b1;
    logic [15:0] regwdata = 16'd0;

    logic        calsel, step, arm, preset, en;
    logic [3:0]  band;
    logic [1:0]  test;
    logic [15:0] regrdata;

    dllx4_ctrl dut (
        .CLKDIV4   (clkdiv4),
        .RESETN    (resetn),
        .EARLY     (early),
        .HALFEARLY (halfearly),
        .INWIN     (inwin),
        .FBDIV     (fbdiv),
        .DUTYHI    (dutyhi),
        .DUTYLO    (dutylo),
        .CALSEL    (calsel),
        .STEP      (step),
        .ARM       (arm),
        .PRESET    (preset),
        .EN        (en),
        .BAND      (band),
        .TEST      (test),
        .REGADDR   (regaddr),
        .REGWRITE  (regwrite),
        .REGREAD   (regread),
        .REGWDATA  (regwdata),
        .REGRDATA  (regrdata)
    );

    always #(PERIOD / 2.0) clkdiv4 = !clkdiv4;

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    logic [26:0] outputs;
    logic [26:0] seen_unknown = '0;
    int          checked      = 0;

    assign outputs = {regrdata, test, band, en, preset, arm, step, calsel};

    task automatic check_outputs(input string phase);
        for (int i = 0; i < 27; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("unknown output bit %0d (%s) at %0t", i, phase, $time);
            end
        checked++;
    endtask

    // Every register is read in turn so that an unknown internal flop that
    // reaches the register port shows up on REGRDATA.
    always @(negedge clkdiv4) regaddr <= regaddr + 4'd1;

    // ------------------------------------------------------------------------
    // Reset, release, second reset
    // ------------------------------------------------------------------------

    // RESETN falls from unknown before the first clock edge, as at power-up,
    // so that a flop left out of the reset stays unknown instead of taking
    // a value from an unknown reset at a clock edge.
    initial begin
        #(PERIOD / 8.0) resetn = 1'b0;
        repeat (HOLD_CYCLES) begin
            @(negedge clkdiv4);
            check_outputs("in reset");
        end

        resetn = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clkdiv4);
            check_outputs("after release");
        end
        $display("calfail_reached = %0d", dut.cal_fail);

        #(PERIOD / 4.0) resetn = 1'b0;
        #(PERIOD / 8.0) check_outputs("reset edge");
        repeat (HOLD_CYCLES) begin
            @(negedge clkdiv4);
            check_outputs("in second reset");
        end

        resetn = 1'b1;
        repeat (SECOND_CYCLES) begin
            @(negedge clkdiv4);
            check_outputs("after second release");
        end

        $display("checked_cycles = %0d", checked);
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end

endmodule
