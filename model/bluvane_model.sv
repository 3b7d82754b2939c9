// Real-number model of bluvane: gain from the pins to the load, noise figure and IIP3.
`timescale 1ns/1ps

module bluvane_model (
  input  logic [5:0] seg,       // LNA2 high-gain segment word (bluvane_cal's seg)
  input  logic [5:0] segl,      // low-gain string word (bluvane_cal's segl)
  input  logic       mode,      // 1: high gain
  input  logic [5:0] att,       // one-hot attenuator code, att[0] = code 0
  input  real        freq_hz,
  output real        gain_db,   // pins to load
  output real        nf_db,
  output real        iip3_dbm
);

  localparam real PI = 3.14159265358979;

  // PARAMETER FILE
  // One 'name value' line each, '#' starts a comment line. Every name below must be present.
  string names [0:255];
  real   values [0:255];
  integer entries = 0;
  bit loaded = 0;

  function automatic bit blank(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r") return 0;
    return 1;
  endfunction

  function automatic real param(input string key);
    for (int i = 0; i < entries; i++)
      if (names[i] == key) return values[i];
    $fatal(1, "bluvane_model: parameter %s is not in the parameter file", key);
    return 0.0;
  endfunction

  task automatic read_params;
    string path, line, name, extra;
    real value;
    integer fd, count, number;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "bluvane_model: no +model_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "bluvane_model: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      if (blank(line) || line[0] == "#") continue;
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count != 2 || value != value)
        $fatal(1, "bluvane_model: %s line %0d is not 'name value': %s", path, number, line);
      if (entries == 256) $fatal(1, "bluvane_model: %s holds over 256 parameters", path);
      names[entries] = name;
      values[entries] = value;
      entries++;
    end
    $fclose(fd);
  endtask

  // DEVICES AND PASSIVES AT THE CORNER
  // m1 to m4 are LNA1's devices (m1, m4 on the rails, m2, m3 on the pin), m5 to m8 LNA2's.
  real gm [1:8];
  real gds [1:8];
  real cg [1:8];
  real cgd [1:8];
  real cdg [1:8];
  real cdd [1:8];
  real rf1, ccc1, cwire;
  real rd2, rh2, rhl, cco2;
  real rbase_hi, rbase_lo;
  real rseg_hi [0:5];
  real rseg_lo [0:5];
  real ron_hn, ron_hp, ron_ln, ron_lp, ron_cn, ron_cp;
  real coff_hn, coff_hp, coff_ln, coff_lp, coff_cn, coff_cp;
  real cj_hn, cj_hp, cj_ln, cj_lp, cj_cn, cj_cp;
  real cx, cser, csh, csh5, cterm, cpar [0:5], cbridge [0:4], cnodebus [0:5];
  real cxpar_u, cxpar_l, cstage_u, cstage_l;
  real ron_tap, ron_tapn, ctap_on, ctap_off, ctap_couple, cbus, cload, det_c, det_g, rload;
  real nf_cal_db, iip3_cal_dbm;
  integer cal_seg, hold_segl;

  task automatic load_params;
    read_params();
    for (int i = 1; i <= 8; i++) begin
      gm[i]  = param($sformatf("m%0d_gm", i));
      gds[i] = param($sformatf("m%0d_gds", i));
      cg[i]  = param($sformatf("m%0d_cg", i));
      cgd[i] = param($sformatf("m%0d_cgd", i));
      cdg[i] = param($sformatf("m%0d_cdg", i));
      cdd[i] = param($sformatf("m%0d_cdd", i));
    end
    rf1 = param("rf1");  ccc1 = param("ccc1");  cwire = param("cwire");
    rd2 = param("rd2");  rh2 = param("rh2");  rhl = param("rhl");  cco2 = param("cco2");
    rbase_hi = param("rbase_hi");  rbase_lo = param("rbase_lo");
    for (int i = 0; i < 6; i++) begin
      rseg_hi[i] = param($sformatf("rseg_hi%0d", i));
      rseg_lo[i] = param($sformatf("rseg_lo%0d", i));
      cpar[i] = param($sformatf("cpar%0d", i));
      cnodebus[i] = param($sformatf("cnodebus%0d", i));
      if (i < 5) cbridge[i] = param($sformatf("cbridge%0d", i));
    end
    cxpar_u = param("cxpar_u");  cxpar_l = param("cxpar_l");
    cstage_u = param("cstage_u");  cstage_l = param("cstage_l");
    ron_hn = param("ron_hn");  ron_hp = param("ron_hp");  ron_ln = param("ron_ln");
    ron_lp = param("ron_lp");  ron_cn = param("ron_cn");  ron_cp = param("ron_cp");
    coff_hn = param("coff_hn");  coff_hp = param("coff_hp");  coff_ln = param("coff_ln");
    coff_lp = param("coff_lp");  coff_cn = param("coff_cn");  coff_cp = param("coff_cp");
    cj_hn = param("cj_hn");  cj_hp = param("cj_hp");  cj_ln = param("cj_ln");
    cj_lp = param("cj_lp");  cj_cn = param("cj_cn");  cj_cp = param("cj_cp");
    cx = param("cx");  cser = param("cser");  csh = param("csh");  csh5 = param("csh5");
    cterm = param("cterm");
    ron_tap = param("ron_tap");  cbus = param("cbus");  cload = param("cload");
    ron_tapn = param("ron_tapn");
    ctap_on = param("ctap_on");  ctap_off = param("ctap_off");  ctap_couple = param("ctap_couple");
    det_c = param("det_c");  det_g = param("det_g");  rload = param("rload");
    nf_cal_db = param("nf_cal_db");  iip3_cal_dbm = param("iip3_cal_dbm");
    cal_seg = param("cal_seg");
    hold_segl = param("hold_segl");
  endtask

  // COMPLEX ARITHMETIC
  task automatic cmul(input real ar, ai, br, bi, output real yr, yi);
    yr = ar * br - ai * bi;
    yi = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real yr, yi);
    real den;
    den = br * br + bi * bi;
    if (den == 0.0) $fatal(1, "bluvane_model: division by zero");
    yr = (ar * br + ai * bi) / den;
    yi = (ai * br - ar * bi) / den;
  endtask

  // a // b of two impedances (or the series sum of two admittances)
  task automatic cparallel(input real ar, ai, br, bi, output real yr, yi);
    real nr, ni;
    cmul(ar, ai, br, bi, nr, ni);
    cdiv(nr, ni, ar + br, ai + bi, yr, yi);
  endtask

  // TWO-PORTS
  // Chain matrices (A B; C D) held as eight reals, port 1 on the left. series_z and shunt_y append
  // one element on the right.
  task automatic series_z(inout real ar, ai, br, bi, cr, ci, dr, di, input real zr, zi);
    real pr, pi;
    cmul(ar, ai, zr, zi, pr, pi);
    br += pr;
    bi += pi;
    cmul(cr, ci, zr, zi, pr, pi);
    dr += pr;
    di += pi;
  endtask

  task automatic shunt_y(inout real ar, ai, br, bi, cr, ci, dr, di, input real yr, yi);
    real pr, pi;
    cmul(br, bi, yr, yi, pr, pi);
    ar += pr;
    ai += pi;
    cmul(dr, di, yr, yi, pr, pi);
    cr += pr;
    ci += pi;
  endtask

  // (y11 y12; y21 y22) from a chain matrix: y11 = D/B, y12 = -(AD - BC)/B, y21 = -1/B, y22 = A/B
  task automatic chain_to_y(input real ar, ai, br, bi, cr, ci, dr, di,
                            output real y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i);
    real pr, pi, qr, qi;
    cdiv(dr, di, br, bi, y11r, y11i);
    cdiv(ar, ai, br, bi, y22r, y22i);
    cdiv(-1.0, 0.0, br, bi, y21r, y21i);
    cmul(ar, ai, dr, di, pr, pi);
    cmul(br, bi, cr, ci, qr, qi);
    cdiv(qr - pr, qi - pi, br, bi, y12r, y12i);
  endtask

  // A = -y22/y21, B = -1/y21, C = -(y11 y22 - y12 y21)/y21, D = -y11/y21
  task automatic y_to_chain(input real y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i,
                            output real ar, ai, br, bi, cr, ci, dr, di);
    real pr, pi, qr, qi;
    cdiv(-y22r, -y22i, y21r, y21i, ar, ai);
    cdiv(-1.0, 0.0, y21r, y21i, br, bi);
    cdiv(-y11r, -y11i, y21r, y21i, dr, di);
    cmul(y11r, y11i, y22r, y22i, pr, pi);
    cmul(y12r, y12i, y21r, y21i, qr, qi);
    cdiv(qr - pr, qi - pi, y21r, y21i, cr, ci);
  endtask

  // FEEDBACK STRINGS OF LNA2
  // A segment is its resistor across its switch: the on-resistance when its bit is set, else the
  // off switch's channel-to-gate and junction capacitance. Every string node below a switch
  // carries that switch's well junction cj to the rail.
  task automatic segment_z(input real r, input bit on, input real ron, coff, w, output real zr, zi);
    if (on) cparallel(r, 0.0, ron, 0.0, zr, zi);
    else cparallel(r, 0.0, 0.0, -1.0 / (w * coff), zr, zi);
  endtask

  // From A: base resistor, then segments 5 down to 0, each node H5 to H0 with its junction, to B.
  // The low-gain string has a cut switch, bridged by its 150 kohm island hold, at each end.
  task automatic string_y(input logic [5:0] word, input bit high, cut_on, input real ron, coff, cj, ron_cut,
                          coff_cut, w, output real y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i);
    real ar, ai, br, bi, cr, ci, dr, di, zr, zi;
    ar = 1.0;  ai = 0.0;  br = 0.0;  bi = 0.0;  cr = 0.0;  ci = 0.0;  dr = 1.0;  di = 0.0;
    if (!high) begin
      segment_z(rhl, cut_on, ron_cut, coff_cut, w, zr, zi);
      series_z(ar, ai, br, bi, cr, ci, dr, di, zr, zi);
    end
    series_z(ar, ai, br, bi, cr, ci, dr, di, high ? rbase_hi : rbase_lo, 0.0);
    for (int i = 5; i >= 0; i--) begin
      shunt_y(ar, ai, br, bi, cr, ci, dr, di, 0.0, w * cj);
      segment_z(high ? rseg_hi[i] : rseg_lo[i], word[i], ron, coff, w, zr, zi);
      series_z(ar, ai, br, bi, cr, ci, dr, di, zr, zi);
    end
    if (!high) begin
      segment_z(rhl, cut_on, ron_cut, coff_cut, w, zr, zi);
      series_z(ar, ai, br, bi, cr, ci, dr, di, zr, zi);
    end
    chain_to_y(ar, ai, br, bi, cr, ci, dr, di, y11r, y11i, y12r, y12i, y21r, y21i, y22r, y22i);
  endtask

  // Feedback two-port of one stage, port 1 on the stage output and port 2 on its input: the two
  // strings side by side between A and B, each end held by rh2 and loaded by its cut switch's
  // junction, behind a 5 pF coupler at each end, and the 10 kohm DC path straight across. Open in
  // high-gain mode, the cut switches still conduct through their off capacitance.
  real f11r, f11i, f12r, f12i, f21r, f21i, f22r, f22i;

  task automatic feedback(input logic [5:0] word, low_word, input bit high_gain, upper, input real w);
    real h [0:7], l [0:7], ar, ai, br, bi, cr, ci, dr, di, pr, pi, zr, zi, ya, yc;
    string_y(word, 1, 0, upper ? ron_hp : ron_hn, upper ? coff_hp : coff_hn, upper ? cj_hp : cj_hn, 0.0, 1.0,
             w, h[0], h[1], h[2], h[3], h[4], h[5], h[6], h[7]);
    string_y(low_word, 0, !high_gain, upper ? ron_lp : ron_ln, upper ? coff_lp : coff_ln, upper ? cj_lp : cj_ln,
             upper ? ron_cp : ron_cn, upper ? coff_cp : coff_cn, w, l[0], l[1], l[2], l[3], l[4], l[5], l[6], l[7]);
    ya = 1.0 / rh2;
    yc = w * (upper ? cj_cp : cj_cn);
    y_to_chain(h[0] + l[0] + ya, h[1] + l[1] + yc, h[2] + l[2], h[3] + l[3], h[4] + l[4], h[5] + l[5],
               h[6] + l[6] + ya, h[7] + l[7] + yc, ar, ai, br, bi, cr, ci, dr, di);
    // coupler on the output side goes in front: (1 Z; 0 1) times the chain
    zi = -1.0 / (w * cco2);
    cmul(cr, ci, 0.0, zi, pr, pi);
    ar += pr;
    ai += pi;
    cmul(dr, di, 0.0, zi, pr, pi);
    br += pr;
    bi += pi;
    series_z(ar, ai, br, bi, cr, ci, dr, di, 0.0, zi);
    chain_to_y(ar, ai, br, bi, cr, ci, dr, di, f11r, f11i, f12r, f12i, f21r, f21i, f22r, f22i);
    f11r += 1.0 / rd2;
    f22r += 1.0 / rd2;
    f12r -= 1.0 / rd2;
    f21r -= 1.0 / rd2;
  endtask

  // ATTENUATOR AND LOAD
  // Series units 2*cser between nodes, shunts csh (csh5 and cterm at node 5), each node with its
  // extracted parasitic cpar. The selected tap joins the node to the output bus through ron_tap;
  // the bus carries the load (cload a side, rload across, so rload/2 to the virtual ground), the
  // detector's input, the drain junctions of all six tap switches and its own wiring.
  real yout_r, yout_i;      // output bus admittance
  real t0_r, t0_i;          // node 0 over one stage output, through its Cx
  real tatt_r, tatt_i;      // load voltage over node 0

  task automatic attenuator(input real w, input integer code);
    real ynode_r [0:5], ynode_i [0:5], vnode_r [0:5], vnode_i [0:5];
    real yin_r, yin_i, ytap_r, ytap_i, zr, zi, tr, ti, nr, ni, ron;
    // tap 0 has its gate below VQ3, so its own on-resistance
    ron = code == 0 ? ron_tap : ron_tapn;
    yout_r = 2.0 / rload + det_g;
    yout_i = w * (cload + cbus + det_c + ctap_on + 5.0 * (ctap_off + ctap_couple));
    for (int k = 0; k < 6; k++) yout_i += w * cnodebus[k];
    cdiv(1.0, 0.0, yout_r, yout_i, zr, zi);
    cdiv(1.0, 0.0, ron + zr, zi, ytap_r, ytap_i);
    // ladder admittance to ground at each node, from node 5 back to node 0; every node is loaded by
    // its coupling to the bus, which the selected node's tap shorts
    ynode_r[5] = 0.0;
    ynode_i[5] = w * (csh5 + cterm + cpar[5] + ctap_couple + cnodebus[5]);
    for (int k = 4; k >= 0; k--) begin
      if (code == k + 1) begin
        ynode_r[k + 1] += ytap_r;
        ynode_i[k + 1] += ytap_i - w * (ctap_couple + cnodebus[k + 1]);
      end
      cparallel(0.0, w * (2.0 * cser + cbridge[k]), ynode_r[k + 1], ynode_i[k + 1], yin_r, yin_i);
      ynode_r[k] = yin_r;
      ynode_i[k] = yin_i + w * ((k == 0 ? 0.0 : csh) + cpar[k] + ctap_couple + cnodebus[k]);
    end
    if (code == 0) begin
      ynode_r[0] += ytap_r;
      ynode_i[0] += ytap_i - w * (ctap_couple + cnodebus[0]);
    end
    // node 0 takes both stage outputs of its side through a Cx each, with the extracted coupling
    // of each stage output to node 0 beside its Cx
    cdiv(0.0, w * (2.0 * cx + cxpar_u + cxpar_l), ynode_r[0], ynode_i[0] + w * (2.0 * cx + cxpar_u + cxpar_l),
         t0_r, t0_i);
    // C-2C division from node 0 along the ladder
    vnode_r[0] = 1.0;
    vnode_i[0] = 0.0;
    for (int k = 0; k < 5; k++) begin
      cdiv(0.0, w * (2.0 * cser + cbridge[k]), ynode_r[k + 1], ynode_i[k + 1] + w * (2.0 * cser + cbridge[k]), tr, ti);
      cmul(vnode_r[k], vnode_i[k], tr, ti, nr, ni);
      vnode_r[k + 1] = nr;
      vnode_i[k + 1] = ni;
    end
    // The bus takes the selected node through the tap's on-resistance and every other node through
    // its off tap's coupling and the extracted wiring between them, which sets the smallest steps.
    nr = vnode_r[code] / ron;
    ni = vnode_i[code] / ron;
    for (int k = 0; k < 6; k++)
      if (k != code) begin
        nr -= w * (ctap_couple + cnodebus[k]) * vnode_i[k];
        ni += w * (ctap_couple + cnodebus[k]) * vnode_r[k];
      end
    cdiv(nr, ni, 1.0 / ron + yout_r, yout_i, tatt_r, tatt_i);
  endtask

  // ONE HALF OF THE LNA
  // Upper half: m1 on VDD and m2 on the pin in LNA1, m5 and m6 in LNA2; lower half: m4, m3, m8, m7.
  // Every device has its body on its source. Its drain current is y_dg (vg - vs) + y_dd (vd - vs)
  // with y_dg = gm + jw cdg and y_dd = gds + jw cdd, and its gate current jw cg (vg - vs) - jw cgd (vd - vs).
  // ratio_r, ratio_i: node 0 over this stage output. Returns the stage-2 output over the pin
  // voltage of its side.
  task automatic half(input logic [5:0] word, low_word, input bit high_gain, upper, input real w, ratio_r, ratio_i,
                      output real ar, ai);
    integer rail, pin, p2, n2;
    real g2r, g2i, go2r, go2i, a2r, a2i, nr, ni, dr, di, yin2r, yin2i;
    real yggr, yggi, kr, ki, yfr, yfi, gr, gi, a1r, a1i, tr, ti, cxs;
    rail = upper ? 1 : 4;
    pin  = upper ? 2 : 3;
    p2   = upper ? 5 : 7;
    n2   = upper ? 6 : 8;

    // (14) with the 1/ro terms of both devices, the output load and the feedback as a two-port:
    // A2 = -(gm5 + gm6 + y12) / (1/ro5 + 1/ro6 + y11 + Y_L2), which is (14) when y11 = -y12 = 1/Rfb2
    feedback(word, low_word, high_gain, upper, w);
    g2r  = gm[p2] + gm[n2];
    g2i  = w * (cdg[p2] + cdg[n2]);
    go2r = gds[p2] + gds[n2];
    go2i = w * (cdd[p2] + cdd[n2]);
    nr = -(g2r + f12r);
    ni = -(g2i + f12i);
    // the Cx into node 0 loads the stage by what node 0 does not follow of it
    cxs = cx + (upper ? cxpar_u : cxpar_l);
    dr = go2r + f11r + w * cxs * ratio_i;
    di = go2i + f11i + w * (cwire + (upper ? cstage_u : cstage_l) + cxs * (1.0 - ratio_r));
    cdiv(nr, ni, dr, di, a2r, a2i);

    // (15) as an admittance: Y_IN2 = y22 + y21 A2, which is (1 - A2)/Rfb2 for a plain resistor, with
    // LNA2's gates and their drain capacitance following A2 in the same way
    cmul(f21r, f21i - w * (cgd[p2] + cgd[n2]), a2r, a2i, yin2r, yin2i);
    yin2r += f22r;
    yin2i += f22i + w * (cg[p2] + cg[n2]);

    // Gate of LNA1: the cross-coupling capacitor against the gate capacitance, with rf1 and the
    // gate-drain capacitances (together y_fb) returning the output. The gate follows the opposite
    // pin by k, near 0.92 rather than the ideal 1, less what the pin device's gate capacitance to its
    // source and body ties it to its own pin.
    yfr = 1.0 / rf1;
    yfi = w * (cgd[rail] + cgd[pin]);
    yggr = 1.0 / rf1;
    yggi = w * (ccc1 + cg[rail] + cg[pin]);
    cdiv(0.0, w * (ccc1 - cg[pin] + cgd[pin]), yggr, yggi, kr, ki);

    // (10) with k, with the 1/ro2 term of the pin device on the pin, loaded by LNA2's input and with
    // y_fb returning the output to the gate:
    // A1 = (k G + gm2 + 1/ro2) / (1/ro1 + 1/ro2 + 1/rf1 + Y_IN2 + G y_fb / Y_gg), G = gm1 + gm2 - 1/rf1
    gr = gm[rail] + gm[pin] - 1.0 / rf1;
    gi = w * (cdg[rail] + cdg[pin]);
    cmul(kr, ki, gr, gi, nr, ni);
    nr += gm[pin] + gds[pin];
    ni += w * (cdg[pin] + cdd[pin]);
    cmul(gr, gi, yfr, yfi, tr, ti);
    cdiv(tr, ti, yggr, yggi, tr, ti);
    dr = gds[rail] + gds[pin] + 1.0 / rf1 + yin2r + tr;
    di = w * (cdd[rail] + cdd[pin] + cwire) + yin2i + ti;
    cdiv(nr, ni, dr, di, a1r, a1i);

    cmul(a1r, a1i, a2r, a2i, ar, ai);
  endtask

  // WHOLE PATH
  // Differential gain equals one side's load voltage over its pin voltage. Node 0 of that side
  // sums both halves through its Cx pair.
  task automatic evaluate(input logic [5:0] word, low_word, input bit high_gain, input integer code,
                          input real freq, output real g_db, lna_db);
    real w, ur, ui, lr, li, vr, vi, mr, mi, tr, ti, cu, cl, rur, rui, rlr, rli;
    w = 2.0 * PI * freq;
    attenuator(w, code);
    // Node 0 follows the weighted mean of both stage outputs, so each stage is loaded by its own
    // share; a few passes from equal shares settle it.
    cu = cx + cxpar_u;
    cl = cx + cxpar_l;
    rur = t0_r;  rui = t0_i;  rlr = t0_r;  rli = t0_i;
    for (int pass = 0; pass < 6; pass++) begin
      half(word, low_word, high_gain, 1, w, rur, rui, ur, ui);
      half(word, low_word, high_gain, 0, w, rlr, rli, lr, li);
      vr = (cu * ur + cl * lr) / (cu + cl);
      vi = (cu * ui + cl * li) / (cu + cl);
      cmul(vr, vi, t0_r, t0_i, mr, mi);
      cdiv(mr, mi, ur, ui, rur, rui);
      cdiv(mr, mi, lr, li, rlr, rli);
    end
    lna_db = 20.0 * $log10(vr * vr + vi * vi) / 2.0;
    cmul(vr, vi, t0_r, t0_i, mr, mi);
    cmul(mr, mi, tatt_r, tatt_i, tr, ti);
    g_db = 10.0 * $log10(tr * tr + ti * ti);
  endtask

  // OUTPUTS
  // Noise figure and IIP3 are the corner's figures at the calibrated trim code, high-gain mode.
  // IIP3 is held constant at the LNA's output, because LNA2's output swing sets it: it falls by
  // each dB of LNA gain above the calibrated code's. The attenuator is passive and after the
  // LNA, so it moves neither figure.
  real lna_db, lna_cal_db, unused_db;
  integer code;

  initial begin
    load_params();
    evaluate(cal_seg, hold_segl, 1, 0, 600.0e6, unused_db, lna_cal_db);
    loaded = 1;
  end

  always @(seg or segl or mode or att or freq_hz or loaded) begin
    // Unknown inputs, as before the logic leaves reset, and a frequency not yet driven (0) leave
    // the outputs where they are.
    if (loaded && (^{seg, segl, mode, att}) !== 1'bx && freq_hz != 0.0) begin
      if (freq_hz < 1.0e6 || freq_hz > 10.0e9)
        $fatal(1, "bluvane_model: frequency %g Hz outside the model's range", freq_hz);
      code = -1;
      for (int k = 0; k < 6; k++) if (att == (6'b1 << k)) code = k;
      if (code < 0) begin
        $error("bluvane_model: attenuator word %b is not one-hot", att);
        gain_db = -200.0;
      end else begin
        evaluate(seg, segl, mode, code, freq_hz, gain_db, lna_db);
        nf_db = nf_cal_db;
        iip3_dbm = iip3_cal_dbm - (lna_db - lna_cal_db);
      end
    end
  end

endmodule
