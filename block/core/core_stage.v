// core_stage: the core block, a four-bit dual-rail NCL pipeline stage in the
// core cells of ucslice. Structural: the flow places it as written and adds
// only port buffers, tie copies, taps and fillers (block/core/config.mk).
//
// Ports
//   aN_t, aN_f   input bit N, dual-rail (DATA: one rail high; NULL: both low)
//   ki           request for data from the next stage (high asks for DATA)
//   yN_t, yN_f   output bit N, dual-rail
//   ko           request for data to the previous stage
//   hi, lo       fixed levels for the neighbouring stage's unused gate inputs
//
// Cells drawn so far: ucINV_X1, ucBUF_X2, ucTIEHI and ucTIELO. Each rail's
// register (a C-element of the rail with ki_buf) and the stage's completion
// detector join this netlist as the C-elements are drawn. Until then each
// rail is buffered straight through, and ko is ki taken through the buffer
// that will drive the registers and the two inverters that will drive ko.
module core_stage (a0_t, a0_f, a1_t, a1_f, a2_t, a2_f, a3_t, a3_f, ki,
                   y0_t, y0_f, y1_t, y1_f, y2_t, y2_f, y3_t, y3_f, ko, hi, lo);
  input  a0_t, a0_f, a1_t, a1_f, a2_t, a2_f, a3_t, a3_f, ki;
  output y0_t, y0_f, y1_t, y1_f, y2_t, y2_f, y3_t, y3_f, ko, hi, lo;

  wire ki_buf, ko_n;

  // rail drivers
  ucBUF_X2 u_drv0_t (.A(a0_t), .X(y0_t));
  ucBUF_X2 u_drv0_f (.A(a0_f), .X(y0_f));
  ucBUF_X2 u_drv1_t (.A(a1_t), .X(y1_t));
  ucBUF_X2 u_drv1_f (.A(a1_f), .X(y1_f));
  ucBUF_X2 u_drv2_t (.A(a2_t), .X(y2_t));
  ucBUF_X2 u_drv2_f (.A(a2_f), .X(y2_f));
  ucBUF_X2 u_drv3_t (.A(a3_t), .X(y3_t));
  ucBUF_X2 u_drv3_f (.A(a3_f), .X(y3_f));

  // request: ki's fan-out buffer, and the inverters of ko
  ucBUF_X2 u_ki   (.A(ki),     .X(ki_buf));
  ucINV_X1 u_ko_n (.A(ki_buf), .Y(ko_n));
  ucINV_X1 u_ko   (.A(ko_n),   .Y(ko));

  // fixed levels
  ucTIEHI  u_hi (.Y(hi));
  ucTIELO  u_lo (.Y(lo));
endmodule
