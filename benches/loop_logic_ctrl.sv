// ============================================================================
// loop_logic_ctrl.sv   dllx4_ctrl packed for one d_cosim instance
// ============================================================================
`timescale 1ps / 1ps

// ngspice's d_cosim maps its first node to the most significant bit of the
// first port, so the deck lists the nodes in the order of the slices below.
module loop_logic_ctrl (
    input  logic [29:0] PINS_IN,
    output logic [30:0] PINS_OUT
);

    logic        CLKDIV4, RESETN;
    logic        EARLY, HALFEARLY, INWIN, FBDIV, DUTYHI, DUTYLO;
    logic [3:0]  REGADDR;
    logic        REGWRITE, REGREAD;
    logic [15:0] REGWDATA;

    logic        CALSEL, STEP, ARM, PRESET, EN;
    logic [3:0]  BAND;
    logic [1:0]  TEST;
    logic [15:0] REGRDATA;

    assign {CLKDIV4, RESETN, EARLY, HALFEARLY, INWIN, FBDIV, DUTYHI, DUTYLO,
            REGADDR, REGWRITE, REGREAD, REGWDATA} = PINS_IN;

    dllx4_ctrl control (
        .CLKDIV4   (CLKDIV4),
        .RESETN    (RESETN),
        .EARLY     (EARLY),
        .HALFEARLY (HALFEARLY),
        .INWIN     (INWIN),
        .FBDIV     (FBDIV),
        .DUTYHI    (DUTYHI),
        .DUTYLO    (DUTYLO),
        .CALSEL    (CALSEL),
        .STEP      (STEP),
        .ARM       (ARM),
        .PRESET    (PRESET),
        .EN        (EN),
        .BAND      (BAND),
        .TEST      (TEST),
        .REGADDR   (REGADDR),
        .REGWRITE  (REGWRITE),
        .REGREAD   (REGREAD),
        .REGWDATA  (REGWDATA),
        .REGRDATA  (REGRDATA)
    );

    // state probe
    assign PINS_OUT = {CALSEL, STEP, ARM, PRESET, EN, BAND, TEST, REGRDATA, control.state};

endmodule
