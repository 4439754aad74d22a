// ----------------------------------------------------------------------------
// adder4_mapped.v: adder4 mapped by Yosys 0.69 onto the six kit cells
// ----------------------------------------------------------------------------

module adder4_mapped(a, b, cin, sum, cout);
  input [3:0] a;
  wire [3:0] a;
  input [3:0] b;
  wire [3:0] b;
  input cin;
  wire cin;
  output [3:0] sum;
  wire [3:0] sum;
  output cout;
  wire cout;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire _16_;
  wire _17_;
  wire _18_;
  wire _19_;
  wire _20_;
  wire _21_;
  wire _22_;
  wire _23_;
  wire _24_;
  wire _25_;
  wire _26_;
  wire _27_;
  wire _28_;
  wire _29_;
  wire _30_;
  wire _31_;
  wire _32_;
  wire _33_;
  wire _34_;
  wire _35_;
  wire _36_;
  sky130_fd_sc_hd__nand2_1 _37_ (
    .A(a[3]),
    .B(b[3]),
    .Y(_00_)
  );
  sky130_fd_sc_hd__nand2_1 _38_ (
    .A(a[2]),
    .B(b[2]),
    .Y(_01_)
  );
  sky130_fd_sc_hd__nand2_1 _39_ (
    .A(a[1]),
    .B(b[1]),
    .Y(_02_)
  );
  sky130_fd_sc_hd__nand2_1 _40_ (
    .A(a[0]),
    .B(b[0]),
    .Y(_03_)
  );
  sky130_fd_sc_hd__inv_1 _41_ (
    .A(_03_),
    .Y(_04_)
  );
  sky130_fd_sc_hd__inv_1 _42_ (
    .A(a[0]),
    .Y(_05_)
  );
  sky130_fd_sc_hd__inv_1 _43_ (
    .A(b[0]),
    .Y(_06_)
  );
  sky130_fd_sc_hd__nand2_1 _44_ (
    .A(_05_),
    .B(_06_),
    .Y(_07_)
  );
  sky130_fd_sc_hd__a21oi_1 _45_ (
    .A1(_07_),
    .A2(cin),
    .B1(_04_),
    .Y(_08_)
  );
  sky130_fd_sc_hd__inv_1 _46_ (
    .A(_08_),
    .Y(_09_)
  );
  sky130_fd_sc_hd__inv_1 _47_ (
    .A(_02_),
    .Y(_10_)
  );
  sky130_fd_sc_hd__nor2_2 _48_ (
    .A(a[1]),
    .B(b[1]),
    .Y(_11_)
  );
  sky130_fd_sc_hd__nor2_2 _49_ (
    .A(_11_),
    .B(_10_),
    .Y(_12_)
  );
  sky130_fd_sc_hd__nand2_1 _50_ (
    .A(_09_),
    .B(_12_),
    .Y(_13_)
  );
  sky130_fd_sc_hd__nand2_1 _51_ (
    .A(_13_),
    .B(_02_),
    .Y(_14_)
  );
  sky130_fd_sc_hd__inv_1 _52_ (
    .A(_01_),
    .Y(_15_)
  );
  sky130_fd_sc_hd__nor2_2 _53_ (
    .A(a[2]),
    .B(b[2]),
    .Y(_16_)
  );
  sky130_fd_sc_hd__nor2_2 _54_ (
    .A(_16_),
    .B(_15_),
    .Y(_17_)
  );
  sky130_fd_sc_hd__nand2_1 _55_ (
    .A(_14_),
    .B(_17_),
    .Y(_18_)
  );
  sky130_fd_sc_hd__nor2_2 _56_ (
    .A(a[3]),
    .B(b[3]),
    .Y(_19_)
  );
  sky130_fd_sc_hd__inv_1 _57_ (
    .A(_19_),
    .Y(_20_)
  );
  sky130_fd_sc_hd__nand2_1 _58_ (
    .A(_20_),
    .B(_00_),
    .Y(_21_)
  );
  sky130_fd_sc_hd__a21oi_1 _59_ (
    .A1(_18_),
    .A2(_01_),
    .B1(_21_),
    .Y(_22_)
  );
  sky130_fd_sc_hd__inv_1 _60_ (
    .A(_22_),
    .Y(_23_)
  );
  sky130_fd_sc_hd__nand2_1 _61_ (
    .A(_23_),
    .B(_00_),
    .Y(cout)
  );
  sky130_fd_sc_hd__nand2_1 _62_ (
    .A(_18_),
    .B(_01_),
    .Y(_24_)
  );
  sky130_fd_sc_hd__inv_1 _63_ (
    .A(_21_),
    .Y(_25_)
  );
  sky130_fd_sc_hd__nor2_2 _64_ (
    .A(_25_),
    .B(_24_),
    .Y(_26_)
  );
  sky130_fd_sc_hd__nor2_2 _65_ (
    .A(_22_),
    .B(_26_),
    .Y(sum[3])
  );
  sky130_fd_sc_hd__inv_1 _66_ (
    .A(_18_),
    .Y(_27_)
  );
  sky130_fd_sc_hd__nor2_2 _67_ (
    .A(_17_),
    .B(_14_),
    .Y(_28_)
  );
  sky130_fd_sc_hd__nor2_2 _68_ (
    .A(_28_),
    .B(_27_),
    .Y(sum[2])
  );
  sky130_fd_sc_hd__inv_1 _69_ (
    .A(_13_),
    .Y(_29_)
  );
  sky130_fd_sc_hd__inv_1 _70_ (
    .A(_12_),
    .Y(_30_)
  );
  sky130_fd_sc_hd__nand2_1 _71_ (
    .A(_30_),
    .B(_08_),
    .Y(_31_)
  );
  sky130_fd_sc_hd__inv_1 _72_ (
    .A(_31_),
    .Y(_32_)
  );
  sky130_fd_sc_hd__nor2_2 _73_ (
    .A(_32_),
    .B(_29_),
    .Y(sum[1])
  );
  sky130_fd_sc_hd__inv_1 _74_ (
    .A(cin),
    .Y(_33_)
  );
  sky130_fd_sc_hd__nand2_1 _75_ (
    .A(_07_),
    .B(_03_),
    .Y(_34_)
  );
  sky130_fd_sc_hd__nor2_2 _76_ (
    .A(_33_),
    .B(_34_),
    .Y(_35_)
  );
  sky130_fd_sc_hd__a21oi_1 _77_ (
    .A1(_07_),
    .A2(_03_),
    .B1(cin),
    .Y(_36_)
  );
  sky130_fd_sc_hd__nor2_2 _78_ (
    .A(_36_),
    .B(_35_),
    .Y(sum[0])
  );
endmodule
