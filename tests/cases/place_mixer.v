// one gilbert_mixer with a net on each pin, for tests/cases/place_mixer.tcl
module place_mixer ();
  wire rfp, rfn, lop, lon, vdd, vss, en, ifp, ifn;
  gilbert_mixer u_mixer (.rfp(rfp), .rfn(rfn), .lop(lop), .lon(lon), .vdd(vdd), .vss(vss), .en(en), .ifp(ifp),
                         .ifn(ifn));
endmodule
