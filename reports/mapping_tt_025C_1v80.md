# Mapping check, tt_025C_1v80

## 1 Method

Every design of tests/cases/mapping is mapped by Yosys onto the kit library liberty/tt_025C_1v80/alto_loop.lib with the ABC script altoloop/yosys/map.abc (strash, dc2, map). The mapped netlist is then simulated in Icarus Verilog beside the design for every input vector, the kit cells with their functional models (`-DFUNCTIONAL`) and the stage with cells/alto_loop__trinv_1.v. The stage design is mapped once for each stage library, which is read with `read_liberty -lib` beside the kit library and is never given to ABC.

In every legal vector each output bit must be known and must match. A vector with C1 and C2 both low is not a legal configuration of the stage, whose model gives x there while A is low. In those vectors the netlist may give any value where the design gives x, and every known bit must still match.

This report was written at revision 1a96ac1 with the tools below.

| Tool | Version |
|---|---|
| Yosys | 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0) |
| Icarus Verilog | 13.0 (stable) (v13_0) |

## 2 Results

The results of each design and library are given below.

| Design | Library | Cells | Vectors | Illegal vectors | Mismatches |
|---|---|---:|---:|---:|---:|
| adder4 | liberty/tt_025C_1v80/alto_loop.lib | 42 | 512 | 0 | 0 |
| stage_logic | liberty/tt_025C_1v80/alto_loop_stage_pg.lib | 9 | 128 | 32 | 0 |
| stage_logic | liberty/tt_025C_1v80/alto_loop_stage_nc_pg.lib | 9 | 128 | 32 | 0 |
| stage_logic | liberty/tt_025C_1v80/alto_loop_stage_pd.lib | 9 | 128 | 32 | 0 |
| stage_logic | liberty/tt_025C_1v80/alto_loop_stage_nc_pd.lib | 9 | 128 | 32 | 0 |
| stage_logic | liberty/tt_025C_1v80/alto_loop_stage_h.lib | 9 | 128 | 32 | 0 |

## 3 Cells used

The count of each cell in each mapped netlist is given below, by design and library.

| Cell | adder4, alto_loop | stage_logic, alto_loop_stage_pg | stage_logic, alto_loop_stage_nc_pg | stage_logic, alto_loop_stage_pd | stage_logic, alto_loop_stage_nc_pd | stage_logic, alto_loop_stage_h |
|---|---:|---:|---:|---:|---:|---:|
| alto_loop__trinv_1 | 0 | 1 | 1 | 1 | 1 | 1 |
| sky130_fd_sc_hd__a21oi_1 | 3 | 1 | 1 | 1 | 1 | 1 |
| sky130_fd_sc_hd__inv_1 | 14 | 3 | 3 | 3 | 3 | 3 |
| sky130_fd_sc_hd__nand2_1 | 13 | 3 | 3 | 3 | 3 | 3 |
| sky130_fd_sc_hd__nor2_2 | 12 | 1 | 1 | 1 | 1 | 1 |
