// Atamul: timed real-number model of the port matrix, for the array's chip simulations.
//
// Every current is taken into its pin and every voltage against ground. Per range:
//
//   I_Y = 0
//   V_X = V_Y + R_X * I_X
//   V_G = vcm + R_G * I_G
//   I(ibo) = I_BO                                   the reference that the array reads
//
//   xi  = (I_X + X_OFFSET) / I_B                    the squarers' inputs, in units of I_B,
//   eta = (I_G + G_OFFSET) / I_B                    with the conveyors' zero-input residues
//   p(v) = L1*v + v^2 + L3*v^3 + L4*v^4 + L6*v^6    the squarer law, normalised to its square term
//   I_Z0 = GAIN * I_B / 4 * (p(xi + eta) - p(xi - eta)) + Z_OFFSET
//        = GAIN * I_X * I_G / I_B + Z_OFFSET + the squarers' linear and higher terms
//   tau * dI_Z0'/dt = I_Z0 - I_Z0',   tau = 1 / (2 * pi * POLE_HZ)
//   I_Z = I_Z0' + (V_Z - vcm) / R_Z
//
// range = 1 selects the high range (I_B = 100 uA, full scale 200 uA) and range = 0 the low one
// (25 uA, 50 uA). With en = 0 the cell is off: I_Z0 and I(ibo) are 0, and x and g, which the
// previous tiles' networks return to vcm, are taken at vcm. An unknown or floating range or en
// makes every output NaN, the unknown of a real.
//
// The parameters have no usable defaults: the model bench (model/bench.tcl) derives them from the
// block benches of the gain budget and the port bench at the corner that it simulates, and writes
// them as a parameter list. The model stops at time zero when a bias or resistance is not positive.

`timescale 1ns / 1ps

module atamul #(
    // high range
    parameter real I_B_HIGH = 0.0,       // A, the squarers' bias
    parameter real I_BO_HIGH = 0.0,      // A, current sunk at ibo
    parameter real GAIN_HIGH = 0.0,      // I_Z over I_X * I_G / I_B at small signals
    parameter real X_OFFSET_HIGH = 0.0,  // A, input-referred residue of the x copies
    parameter real G_OFFSET_HIGH = 0.0,  // A, input-referred residue of the g copies
    parameter real L1_HIGH = 0.0,        // squarer law, linear term
    parameter real L3_HIGH = 0.0,        // squarer law, cubic term
    parameter real L4_HIGH = 0.0,        // squarer law, fourth-power term
    parameter real L6_HIGH = 0.0,        // squarer law, sixth-power term
    parameter real Z_OFFSET_HIGH = 0.0,  // A, I_Z at I_X = I_G = 0 with z at vcm
    parameter real POLE_HZ_HIGH = 0.0,   // Hz, the x-to-z pole
    parameter real R_X_HIGH = 0.0,       // ohm
    parameter real R_G_HIGH = 0.0,       // ohm
    parameter real R_Z_HIGH = 0.0,       // ohm
    // low range
    parameter real I_B_LOW = 0.0,
    parameter real I_BO_LOW = 0.0,
    parameter real GAIN_LOW = 0.0,
    parameter real X_OFFSET_LOW = 0.0,
    parameter real G_OFFSET_LOW = 0.0,
    parameter real L1_LOW = 0.0,
    parameter real L3_LOW = 0.0,
    parameter real L4_LOW = 0.0,
    parameter real L6_LOW = 0.0,
    parameter real Z_OFFSET_LOW = 0.0,
    parameter real POLE_HZ_LOW = 0.0,
    parameter real R_X_LOW = 0.0,
    parameter real R_G_LOW = 0.0,
    parameter real R_Z_LOW = 0.0,
    // time step of the pole, ns; the pole is integrated exactly over each step
    parameter real STEP_NS = 0.05
) (
    input  real  v_y,    // V, y
    output real  i_y,    // A, into y
    input  real  i_x,    // A, into x
    output real  v_x,    // V, x
    input  real  i_g,    // A, into g
    output real  v_g,    // V, g
    input  real  v_z,    // V, z, as the next tile's x holds it
    output real  i_z,    // A, into z
    input  real  vcm,    // V, the array's mid-supply
    output real  i_ibo,  // A, into ibo
    input  logic range,  // 1 high, 0 low
    input  logic en      // 1 on
);
    localparam real PI = 3.14159265358979;
    localparam real ZERO = 0.0;
    localparam real NAN = ZERO / ZERO;

    initial begin
        if (!(I_B_HIGH > 0 && I_B_LOW > 0 && I_BO_HIGH > 0 && I_BO_LOW > 0
              && POLE_HZ_HIGH > 0 && POLE_HZ_LOW > 0 && R_X_HIGH > 0 && R_X_LOW > 0
              && R_G_HIGH > 0 && R_G_LOW > 0 && R_Z_HIGH > 0 && R_Z_LOW > 0 && STEP_NS > 0))
            $fatal(1, "atamul: parameters not set; take them from the model bench");
    end

    function automatic real law(input real v, input real l1, input real l3, input real l4, input real l6);
        return l1 * v + v ** 2 + l3 * v ** 3 + l4 * v ** 4 + l6 * v ** 6;
    endfunction

    // the settled I_Z0 of the present inputs
    function automatic real product(input logic high, input real x, input real g);
        real ib, xi, eta;
        ib = high ? I_B_HIGH : I_B_LOW;
        xi = (x + (high ? X_OFFSET_HIGH : X_OFFSET_LOW)) / ib;
        eta = (g + (high ? G_OFFSET_HIGH : G_OFFSET_LOW)) / ib;
        if (high)
            return GAIN_HIGH * ib / 4.0 * (law(xi + eta, L1_HIGH, L3_HIGH, L4_HIGH, L6_HIGH)
                                          - law(xi - eta, L1_HIGH, L3_HIGH, L4_HIGH, L6_HIGH)) + Z_OFFSET_HIGH;
        else
            return GAIN_LOW * ib / 4.0 * (law(xi + eta, L1_LOW, L3_LOW, L4_LOW, L6_LOW)
                                         - law(xi - eta, L1_LOW, L3_LOW, L4_LOW, L6_LOW)) + Z_OFFSET_LOW;
    endfunction

    real settled;   // I_Z0 that the pole approaches
    real held;      // I_Z0', the pole's state
    wire known = !$isunknown({range, en});

    always @* begin
        if (!known) settled = NAN;
        else if (!en) settled = 0.0;
        else settled = product(range, i_x, i_g);
    end

    initial held = 0.0;

    // one pole, exact for an input held over the step
    always #(STEP_NS) begin
        real tau;
        tau = 1e9 / (2.0 * PI * (range === 1'b0 ? POLE_HZ_LOW : POLE_HZ_HIGH));
        if (settled != settled) held = NAN;
        else if (held != held) held = settled;
        else held = settled + (held - settled) * $exp(-STEP_NS / tau);
    end

    assign i_y = known ? 0.0 : NAN;
    assign v_x = !known ? NAN : !en ? vcm : v_y + (range ? R_X_HIGH : R_X_LOW) * i_x;
    assign v_g = !known ? NAN : !en ? vcm : vcm + (range ? R_G_HIGH : R_G_LOW) * i_g;
    assign i_z = !known ? NAN : !en ? held : held + (v_z - vcm) / (range ? R_Z_HIGH : R_Z_LOW);
    assign i_ibo = !known ? NAN : !en ? 0.0 : (range ? I_BO_HIGH : I_BO_LOW);
endmodule
