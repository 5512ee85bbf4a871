// =============================================================================
// mixer.va : behavioural model of the down-conversion mixer
// =============================================================================
`include "constants.vams"
`include "disciplines.vams"

module mixer_model(rf_p, rf_n, lo_p, lo_n, if_p, if_n, load, vss);
  inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, load, vss;
  electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, load, vss;

  // Differential signals are carried as voltages of nodes to vss, and
  // currents as the signal current of one side. The load node is a terminal
  // so that benches can read the core's output.
  electrical gate, filt;

  // ---------------------------------------------------------------------------
  // Parameters, fitted at each corner by the model bench
  // ---------------------------------------------------------------------------
  parameter real rin      = 1800    from (0:inf);   // RF input, differential
  parameter real rlo      = 100     from (0:inf);   // LO termination, differential
  parameter real att      = 0.89    from (0:1];     // gate attenuator Rsh / (Rg + Rsh)
  parameter integer code  = 0       from [0:3];     // GAIN code
  parameter real step1    = 0.708   from (0:1];     // gate voltage in code 1 against code 0
  parameter real step2    = 0.501   from (0:1];     // gate voltage in code 2 against code 0
  parameter real step3    = 0.355   from (0:1];     // gate voltage in code 3 against code 0
  parameter real frf      = 5e9     from (0:inf);   // RF pole
  parameter real gm1      = 10e-3   from (0:inf);   // transconductor, linear
  parameter real gm3      = 0       from [0:inf);   // transconductor, cubic
  parameter real lo_gain  = 10      from (0:inf);   // LO buffer slope at the crossing
  parameter real lo_amp   = 0.34    from (0:inf);   // LO buffer peak, differential
  parameter real vsw      = 0.1     from (0:inf);   // quad switching voltage
  parameter real ilim     = 1e-3    from (0:inf);   // load current limit, bleed sources
  parameter real g1       = 2e-3    from (0:inf);   // load node conductance
  parameter real c1       = 0.5e-12 from [0:inf);   // load node capacitance
  parameter real r2       = 1680    from (0:inf);   // IF filter resistor
  parameter real c2       = 0.1e-12 from [0:inf);   // IF buffer input capacitance
  parameter real ck       = 0.5e-12 from [0:inf);   // Sallen-Key feedback capacitance
  parameter real a1       = 0.8     from (0:inf);   // follower, linear
  parameter real a3       = 0                   ;   // follower, cubic
  parameter real go       = 0.02    from (0:inf);   // follower output conductance
  parameter real isink    = 4e-3    from (0:inf);   // follower sink current limit
  parameter real vcm      = 0.68;                   // IF output common mode
  parameter real gcm      = 0.05    from (0:inf);   // IF output common-mode stiffness

  real rnorm, gate_att, vg, igm, vlob, sw, iswitch, ratio, iload, vfilt, ufol, vod, idrive, icm;

  analog begin
    rnorm = 1e3;

    // Pins
    I(rf_p, rf_n) <+ V(rf_p, rf_n) / rin;
    I(lo_p, lo_n) <+ V(lo_p, lo_n) / rlo;

    // Gate attenuator with the bank's step, and RF pole
    case (code)
      1: gate_att = att * step1;
      2: gate_att = att * step2;
      3: gate_att = att * step3;
      default: gate_att = att;
    endcase
    I(gate, vss) <+ (V(gate, vss) - gate_att * V(rf_p, rf_n)) / rnorm
                  + ddt(V(gate, vss)) / (`M_TWO_PI * frf * rnorm);

    // Transconductor
    vg  = V(gate, vss);
    igm = gm1 * vg - gm3 * vg * vg * vg;

    // LO buffer and switching quad
    vlob = lo_amp * tanh(lo_gain * V(lo_p, lo_n) / lo_amp);
    sw   = tanh(vlob / vsw);

    // Load, limited where the bleed sources leave saturation. The limit is a
    // knee of fourth order, so it adds no cubic term at small signals.
    iswitch = igm * sw;
    ratio   = (iswitch / ilim) * (iswitch / ilim);
    iload   = iswitch / sqrt(sqrt(1 + ratio * ratio));

    // IF ladder: load node, filter resistor, buffer gate, feedback to output
    vod = V(if_p, if_n);
    I(vss, load)   <+ iload;
    I(load, vss)   <+ g1 * V(load, vss) + c1 * ddt(V(load, vss));
    I(load, filt)  <+ V(load, filt) / r2;
    I(filt, vss)   <+ c2 * ddt(V(filt, vss));
    I(load, vss)   <+ ck * ddt(V(load, vss) - vod);

    // IF buffer with the current limit of its sinks
    vfilt  = V(filt, vss);
    ufol   = a1 * vfilt + a3 * vfilt * vfilt * vfilt;
    idrive = isink * tanh(go * (ufol - vod) / isink) + ck * ddt(V(load, vss) - vod);
    icm = gcm * (vcm - (V(if_p, vss) + V(if_n, vss)) / 2);
    I(vss, if_p) <+  idrive + icm;
    I(vss, if_n) <+ -idrive + icm;
  end

endmodule
