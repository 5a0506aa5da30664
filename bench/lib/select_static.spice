* ROW SELECT FROM THE ROW PARAMETER
Vsel0 sel0_src 0 {row == 0 ? vddl : 0}
Rsel0 sel0_src sel0 1k
Vsel1 sel1_src 0 {row == 1 ? vddl : 0}
Rsel1 sel1_src sel1 1k
Vsel2 sel2_src 0 {row == 2 ? vddl : 0}
Rsel2 sel2_src sel2 1k
Vsel3 sel3_src 0 {row == 3 ? vddl : 0}
Rsel3 sel3_src sel3 1k
Vsel4 sel4_src 0 {row == 4 ? vddl : 0}
Rsel4 sel4_src sel4 1k
Vsel5 sel5_src 0 {row == 5 ? vddl : 0}
Rsel5 sel5_src sel5 1k
Vsel6 sel6_src 0 {row == 6 ? vddl : 0}
Rsel6 sel6_src sel6 1k
Vsel7 sel7_src 0 {row == 7 ? vddl : 0}
Rsel7 sel7_src sel7 1k
Vsel8 sel8_src 0 {row == 8 ? vddl : 0}
Rsel8 sel8_src sel8 1k
Vsel9 sel9_src 0 {row == 9 ? vddl : 0}
Rsel9 sel9_src sel9 1k
Vsel10 sel10_src 0 {row == 10 ? vddl : 0}
Rsel10 sel10_src sel10 1k
Vsel11 sel11_src 0 {row == 11 ? vddl : 0}
Rsel11 sel11_src sel11 1k
Vsel12 sel12_src 0 {row == 12 ? vddl : 0}
Rsel12 sel12_src sel12 1k
Vsel13 sel13_src 0 {row == 13 ? vddl : 0}
Rsel13 sel13_src sel13 1k
Vsel14 sel14_src 0 {row == 14 ? vddl : 0}
Rsel14 sel14_src sel14 1k
Vsel15 sel15_src 0 {row == 15 ? vddl : 0}
Rsel15 sel15_src sel15 1k
