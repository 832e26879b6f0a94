// mash111_cosim: mash111 for ngspice's d_cosim (Verilator library built by `ngspice vlnggen`).
//
// vlnggen orders a module's ports its own way, so the wrapper has one input vector and one
// output vector. In d_cosim's port lists the first node is the vector's MSB:
//   inputs  [start fdiv]          in[1] = start, in[0] = fdiv
//   outputs [sat p3 p2 p1 p0]     out[4] = sat, out[3:0] = p
// The register settings are parameters, fixed when the library is built (benches/cosim.py).
//
// While start is high the outputs show the start value sat(NINT - 16) at once, so P is defined
// before the first fdiv edge (Verilator's registers start at 0, a divide by 16). The core's own
// start is synchronous: at least one rising fdiv edge must fall inside the start pulse to load
// the seeds, and the first rising edge after the release computes step 1.
module mash111_cosim #(
    parameter int NINT  = 22,            // 20..26 expected
    parameter int NFRAC = 16,            // 0..63, in 1/64
    parameter int MODE  = 1,             // 0 integer, 1 fractional
    parameter int ORDER = 3,             // 1 first order, 2 MASH 1-1, 3 MASH 1-1-1
    parameter int W     = 18,            // accumulator width
    parameter int SEED1 = 1,             // odd: the longest sequence
    parameter int SEED2 = 0,
    parameter int SEED3 = 0
) (
    input  logic [1:0] in,               // {start, fdiv}
    output logic [4:0] out               // {sat, p[3:0]}
);
    localparam int PRAW   = NINT - 16;
    localparam int PSTART = (PRAW < 1) ? 1 : ((PRAW > 14) ? 14 : PRAW);
    localparam bit SSTART = (PRAW < 1) || (PRAW > 14);

    logic [3:0] p;
    logic       sat;

    mash111 #(.W(W)) u_mash (
        .fdiv(in[0]), .start(in[1]), .mode(MODE[0]), .order(ORDER[1:0]), .nint(NINT[4:0]),
        .nfrac(NFRAC[5:0]), .seed1(W'(SEED1)), .seed2(W'(SEED2)), .seed3(W'(SEED3)), .p(p), .sat(sat));

    assign out = in[1] ? {SSTART, 4'(PSTART)} : {sat, p};
endmodule
