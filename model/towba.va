`include "disciplines.vams"
`include "constants.vams"

// line inductor of the bench parts, its Q at fq a fixed series resistance
// the current is carried as the potential of node x, 1 A/V: ngspice's OSDI transient went wrong with
// voltage contributions of the form V(a, b) <+ ddt(l*I(a, b))
`define SECTION(a, x, b, l) \
    I(a, b) <+ V(x); \
    I(x) <+ ddt((l)*V(x)) + `M_TWO_PI*fq*(l)/q*V(x) - V(a, b)

// cascode cell between a gate tap and a drain tap, about its operating point
// in low gain the steering device takes 1 - share of the cell's current before the drain tap
`define CELL(g, d) \
    I(g) <+ ddt(cin*V(g)); \
    I(d) <+ ddt(cout*V(d)) + share*drain_current(V(g), V(d), gm, imax, i0, gout, vhead, vknee)

module towba(in, out);
    inout in, out;
    electrical in, out;
    electrical gtl, gl3, gl2, gl1, gmid, gr1, gr2, gr3, gtr;
    electrical dtl, dl3, dl2, dl1, dmid, dr1, dr2, dr3, dtr;
    electrical lg1, lg2, lg3, lg4, lg5, lg6, lg7, lg8;
    electrical ld1, ld2, ld3, ld4, ld5, ld6, ld7, ld8, choke;

    // cell
    parameter real gm = 28m from (0:inf);
    parameter real imax = 12m from (0:inf);
    parameter real i0 = 5.8m from (0:inf);
    parameter real gout = 0.2m from [0:inf);
    parameter real vhead = 1.2 from (0:inf);
    parameter real vknee = 0.15 from (0:inf);
    parameter real cin = 140f from [0:inf);
    parameter real cout = 120f from [0:inf);

    // gain mode: the drain line's share of the cell's current, 1 in high gain
    parameter real share = 1 from (0:1];

    // terminations
    parameter real rgl = 100 from (0:inf);
    parameter real rgr = 100 from (0:inf);
    parameter real rdl = 100 from (0:inf);
    parameter real rdr = 100 from (0:inf);

    // bench parts
    parameter real lsec = 1.2n from (0:inf);
    parameter real q = 10 from (0:inf);
    parameter real fq = 2G from (0:inf);
    parameter real lchoke = 220n from (0:inf);
    parameter real rchoke = 0.5 from (0:inf);
    parameter real cblock = 1n from (0:inf);

    // drain current about rest: i0 + imax tanh(gm vg / imax) with its Early slope, times a tanh knee
    // whose zero lies vhead under the drain's rest level
    analog function real drain_current;
        input vg, vd, gm, imax, i0, gout, vhead, vknee;
        real vg, vd, gm, imax, i0, gout, vhead, vknee;
        drain_current = (i0 + imax*tanh(gm*vg/imax))*(1 + gout*vd/i0)
            *tanh((vhead + vd)/vknee)/tanh(vhead/vknee) - i0;
    endfunction

    analog begin
        // DC blocks to the ports, at the middle of both lines
        I(in, gmid) <+ ddt(cblock*V(in, gmid));
        I(dmid, out) <+ ddt(cblock*V(dmid, out));

        // choke to AC ground, its current on node choke like a section's
        I(dmid) <+ V(choke);
        I(choke) <+ ddt(lchoke*V(choke)) + rchoke*V(choke) - V(dmid);

        // gate line, half sections at the ends and the middle
        `SECTION(gtl, lg1, gl3, lsec/2);
        `SECTION(gl3, lg2, gl2, lsec);
        `SECTION(gl2, lg3, gl1, lsec);
        `SECTION(gl1, lg4, gmid, lsec/2);
        `SECTION(gmid, lg5, gr1, lsec/2);
        `SECTION(gr1, lg6, gr2, lsec);
        `SECTION(gr2, lg7, gr3, lsec);
        `SECTION(gr3, lg8, gtr, lsec/2);

        // drain line
        `SECTION(dtl, ld1, dl3, lsec/2);
        `SECTION(dl3, ld2, dl2, lsec);
        `SECTION(dl2, ld3, dl1, lsec);
        `SECTION(dl1, ld4, dmid, lsec/2);
        `SECTION(dmid, ld5, dr1, lsec/2);
        `SECTION(dr1, ld6, dr2, lsec);
        `SECTION(dr2, ld7, dr3, lsec);
        `SECTION(dr3, ld8, dtr, lsec/2);

        // cells: gate tap k drives drain tap 4-k of its own half
        `CELL(gl1, dl3);
        `CELL(gl2, dl2);
        `CELL(gl3, dl1);
        `CELL(gr1, dr3);
        `CELL(gr2, dr2);
        `CELL(gr3, dr1);

        // terminations to AC ground
        I(gtl) <+ V(gtl)/rgl;
        I(gtr) <+ V(gtr)/rgr;
        I(dtl) <+ V(dtl)/rdl;
        I(dtr) <+ V(dtr)/rdr;
    end
endmodule
