// =============================================================================
// sessiletrimram.sv    behavioural view of the trim register macro
// =============================================================================

`timescale 1ns / 1ps

// Each bus bit maps by index to a pin of the transistor macro (A[i] to ai,
// D[i] to di, DLY[i] to dlyi, DOUT[i] to douti, Qw[b] to qw_b, so Q3[7] is
// q3_7). VDD and VSS are not modelled.
module sessiletrimram (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  DLY,
    output logic [15:0] DOUT,
    output logic [15:0] Q0,
    output logic [15:0] Q1,
    output logic [15:0] Q2,
    output logic [15:0] Q3,
    output logic [15:0] Q4,
    output logic [15:0] Q5,
    output logic [15:0] Q6,
    output logic [15:0] Q7,
    output logic [15:0] Q8,
    output logic [15:0] Q9,
    output logic [15:0] Q10,
    output logic [15:0] Q11,
    output logic [15:0] Q12,
    output logic [15:0] Q13,
    output logic [15:0] Q14
);

    // The array is neither reset nor initialised, so a word never written reads
    // as X in simulation. The macro has no power-up clear, and no value is
    // guaranteed before the first write. DLY only trims the guard delay of the
    // transistor macro and has no effect here.
    logic [15:0] words [0:15];

    // Write
    always_ff @(posedge CLK)
        if (EN && WE)
            words[A] <= D;

    // Read, held until the next read
    always_ff @(posedge CLK)
        if (EN && !WE)
            DOUT <= words[A];

    // Static outputs of words 0 to 14
    assign Q0  = words[0];
    assign Q1  = words[1];
    assign Q2  = words[2];
    assign Q3  = words[3];
    assign Q4  = words[4];
    assign Q5  = words[5];
    assign Q6  = words[6];
    assign Q7  = words[7];
    assign Q8  = words[8];
    assign Q9  = words[9];
    assign Q10 = words[10];
    assign Q11 = words[11];
    assign Q12 = words[12];
    assign Q13 = words[13];
    assign Q14 = words[14];

endmodule
