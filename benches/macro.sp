macro bench: checkerboard, inverse and the disturb run at 50 MHz
* ==============================================================================
* macro.sp          checkerboard, inverse and the disturb run at 50 MHz
* ==============================================================================
* Typed out by make_benches.py from measure/schedule.py; edit those, not this file.

.include input_buffer.sp
.include ../circuit/array.sp
.include ../circuit/sessiletrimram.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vmacro vdd 0 pwl(0 0 8n {vdd})
vbench vbench 0 pwl(0 0 8n {vdd})

* ------------------------------------------------------------------------------
* Inputs through bench inverter pairs
* ------------------------------------------------------------------------------
vin_clk clk_in 0 pwl(0n 0 8n {vdd} 10n {vdd} 10.2n 0 15n 0 15.2n {vdd} 25n {vdd} 25.2n 0 35n 0 35.2n {vdd} 45n {vdd} 45.2n 0 55n 0 55.2n {vdd} 65n {vdd} 65.2n 0 75n 0 75.2n {vdd} 85n {vdd} 85.2n 0 95n 0 95.2n {vdd} 105n {vdd} 105.2n 0 115n 0 115.2n {vdd} 125n {vdd} 125.2n 0 135n 0 135.2n {vdd} 145n {vdd} 145.2n 0 155n 0 155.2n {vdd} 165n {vdd} 165.2n 0 175n 0 175.2n {vdd} 185n {vdd} 185.2n 0 195n 0 195.2n {vdd} 205n {vdd} 205.2n 0 215n 0 215.2n {vdd} 225n {vdd} 225.2n 0 235n 0 235.2n {vdd} 245n {vdd} 245.2n 0 255n 0 255.2n {vdd} 265n {vdd} 265.2n 0 275n 0 275.2n {vdd} 285n {vdd} 285.2n 0 295n 0 295.2n {vdd} 305n {vdd} 305.2n 0 315n 0 315.2n {vdd} 325n {vdd} 325.2n 0 335n 0 335.2n {vdd} 345n {vdd} 345.2n 0 355n 0 355.2n {vdd} 365n {vdd} 365.2n 0 375n 0 375.2n {vdd} 385n {vdd} 385.2n 0 395n 0 395.2n {vdd} 405n {vdd} 405.2n 0 415n 0 415.2n {vdd} 425n {vdd} 425.2n 0 435n 0 435.2n {vdd} 445n {vdd} 445.2n 0 455n 0 455.2n {vdd} 465n {vdd} 465.2n 0 475n 0 475.2n {vdd} 485n {vdd} 485.2n 0 495n 0 495.2n {vdd} 505n {vdd} 505.2n 0 515n 0 515.2n {vdd} 525n {vdd} 525.2n 0 535n 0 535.2n {vdd} 545n {vdd} 545.2n 0 555n 0 555.2n {vdd} 565n {vdd} 565.2n 0 575n 0 575.2n {vdd} 585n {vdd} 585.2n 0 595n 0 595.2n {vdd} 605n {vdd} 605.2n 0 615n 0 615.2n {vdd} 625n {vdd} 625.2n 0 635n 0 635.2n {vdd} 645n {vdd} 645.2n 0 655n 0 655.2n {vdd} 665n {vdd} 665.2n 0 675n 0 675.2n {vdd} 685n {vdd} 685.2n 0 695n 0 695.2n {vdd} 705n {vdd} 705.2n 0 715n 0 715.2n {vdd} 725n {vdd} 725.2n 0 735n 0 735.2n {vdd} 745n {vdd} 745.2n 0 755n 0 755.2n {vdd} 765n {vdd} 765.2n 0 775n 0 775.2n {vdd} 785n {vdd} 785.2n 0 795n 0 795.2n {vdd} 805n {vdd} 805.2n 0 815n 0 815.2n {vdd} 825n {vdd} 825.2n 0 835n 0 835.2n {vdd} 845n {vdd} 845.2n 0 855n 0 855.2n {vdd} 865n {vdd} 865.2n 0 875n 0 875.2n {vdd} 885n {vdd} 885.2n 0 895n 0 895.2n {vdd} 905n {vdd} 905.2n 0 915n 0 915.2n {vdd} 925n {vdd} 925.2n 0 935n 0 935.2n {vdd} 945n {vdd} 945.2n 0 955n 0 955.2n {vdd} 965n {vdd} 965.2n 0 975n 0 975.2n {vdd} 985n {vdd} 985.2n 0 995n 0 995.2n {vdd} 1005n {vdd} 1005.2n 0 1015n 0 1015.2n {vdd} 1025n {vdd} 1025.2n 0 1035n 0 1035.2n {vdd} 1045n {vdd} 1045.2n 0 1055n 0 1055.2n {vdd} 1065n {vdd} 1065.2n 0 1075n 0 1075.2n {vdd} 1085n {vdd} 1085.2n 0 1095n 0 1095.2n {vdd} 1105n {vdd} 1105.2n 0 1115n 0 1115.2n {vdd} 1125n {vdd} 1125.2n 0 1135n 0 1135.2n {vdd} 1145n {vdd} 1145.2n 0 1155n 0 1155.2n {vdd} 1165n {vdd} 1165.2n 0 1175n 0 1175.2n {vdd} 1185n {vdd} 1185.2n 0 1195n 0 1195.2n {vdd} 1205n {vdd} 1205.2n 0 1215n 0 1215.2n {vdd} 1225n {vdd} 1225.2n 0 1235n 0 1235.2n {vdd} 1245n {vdd} 1245.2n 0 1255n 0 1255.2n {vdd} 1265n {vdd} 1265.2n 0 1275n 0 1275.2n {vdd} 1285n {vdd} 1285.2n 0 1295n 0 1295.2n {vdd} 1305n {vdd} 1305.2n 0 1315n 0 1315.2n {vdd} 1325n {vdd} 1325.2n 0 1335n 0 1335.2n {vdd} 1345n {vdd} 1345.2n 0 1355n 0 1355.2n {vdd} 1365n {vdd} 1365.2n 0 1375n 0 1375.2n {vdd} 1385n {vdd} 1385.2n 0 1395n 0 1395.2n {vdd} 1405n {vdd} 1405.2n 0 1415n 0 1415.2n {vdd} 1425n {vdd} 1425.2n 0 1435n 0 1435.2n {vdd} 1445n {vdd} 1445.2n 0 1455n 0 1455.2n {vdd} 1465n {vdd} 1465.2n 0 1475n 0 1475.2n {vdd} 1485n {vdd} 1485.2n 0 1495n 0 1495.2n {vdd} 1505n {vdd} 1505.2n 0 1515n 0 1515.2n {vdd} 1525n {vdd} 1525.2n 0 1535n 0 1535.2n {vdd} 1545n {vdd} 1545.2n 0 1555n 0 1555.2n {vdd} 1565n {vdd} 1565.2n 0 1575n 0 1575.2n {vdd} 1585n {vdd} 1585.2n 0 1595n 0 1595.2n {vdd} 1605n {vdd} 1605.2n 0)
xin_clk clk_in clk vbench 0 input_buffer
vin_en en_in 0 pwl(0n 0 10n 0 10.2n {vdd})
xin_en en_in en vbench 0 input_buffer
vin_we we_in 0 pwl(0n 0 10n 0 10.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1025n 0 1025.2n {vdd} 1045n {vdd} 1045.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1105n 0 1105.2n {vdd} 1125n {vdd} 1125.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1185n 0 1185.2n {vdd} 1205n {vdd} 1205.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1265n 0 1265.2n {vdd} 1285n {vdd} 1285.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1345n 0 1345.2n {vdd} 1365n {vdd} 1365.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1425n 0 1425.2n {vdd} 1445n {vdd} 1445.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1505n 0 1505.2n {vdd} 1525n {vdd} 1525.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0 1585n 0 1585.2n {vdd})
xin_we we_in we vbench 0 input_buffer
vin_a0 a0_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 345n 0 345.2n {vdd} 365n {vdd} 365.2n 0 385n 0 385.2n {vdd} 405n {vdd} 405.2n 0 425n 0 425.2n {vdd} 445n {vdd} 445.2n 0 465n 0 465.2n {vdd} 485n {vdd} 485.2n 0 505n 0 505.2n {vdd} 525n {vdd} 525.2n 0 545n 0 545.2n {vdd} 565n {vdd} 565.2n 0 585n 0 585.2n {vdd} 605n {vdd} 605.2n 0 625n 0 625.2n {vdd} 645n {vdd} 645.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 1005n {vdd} 1005.2n 0 1025n 0 1025.2n {vdd} 1085n {vdd} 1085.2n 0 1105n 0 1105.2n {vdd} 1165n {vdd} 1165.2n 0 1185n 0 1185.2n {vdd} 1245n {vdd} 1245.2n 0 1265n 0 1265.2n {vdd} 1325n {vdd} 1325.2n 0 1345n 0 1345.2n {vdd} 1405n {vdd} 1405.2n 0 1425n 0 1425.2n {vdd} 1485n {vdd} 1485.2n 0 1505n 0 1505.2n {vdd} 1565n {vdd} 1565.2n 0 1585n 0 1585.2n {vdd})
xin_a0 a0_in a0 vbench 0 input_buffer
vin_a1 a1_in 0 pwl(0n 0 45n 0 45.2n {vdd} 85n {vdd} 85.2n 0 125n 0 125.2n {vdd} 165n {vdd} 165.2n 0 205n 0 205.2n {vdd} 245n {vdd} 245.2n 0 285n 0 285.2n {vdd} 325n {vdd} 325.2n 0 365n 0 365.2n {vdd} 405n {vdd} 405.2n 0 445n 0 445.2n {vdd} 485n {vdd} 485.2n 0 525n 0 525.2n {vdd} 565n {vdd} 565.2n 0 605n 0 605.2n {vdd} 645n {vdd} 645.2n 0 685n 0 685.2n {vdd} 725n {vdd} 725.2n 0 765n 0 765.2n {vdd} 805n {vdd} 805.2n 0 845n 0 845.2n {vdd} 885n {vdd} 885.2n 0 925n 0 925.2n {vdd} 1005n {vdd} 1005.2n 0 1025n 0 1025.2n {vdd} 1045n {vdd} 1045.2n 0 1065n 0 1065.2n {vdd} 1165n {vdd} 1165.2n 0 1185n 0 1185.2n {vdd} 1205n {vdd} 1205.2n 0 1225n 0 1225.2n {vdd} 1325n {vdd} 1325.2n 0 1345n 0 1345.2n {vdd} 1365n {vdd} 1365.2n 0 1385n 0 1385.2n {vdd} 1485n {vdd} 1485.2n 0 1505n 0 1505.2n {vdd} 1525n {vdd} 1525.2n 0 1545n 0 1545.2n {vdd})
xin_a1 a1_in a1 vbench 0 input_buffer
vin_a2 a2_in 0 pwl(0n 0 85n 0 85.2n {vdd} 165n {vdd} 165.2n 0 245n 0 245.2n {vdd} 325n {vdd} 325.2n 0 405n 0 405.2n {vdd} 485n {vdd} 485.2n 0 565n 0 565.2n {vdd} 645n {vdd} 645.2n 0 725n 0 725.2n {vdd} 805n {vdd} 805.2n 0 885n 0 885.2n {vdd} 1005n {vdd} 1005.2n 0 1025n 0 1025.2n {vdd} 1045n {vdd} 1045.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1105n 0 1105.2n {vdd} 1125n {vdd} 1125.2n 0 1145n 0 1145.2n {vdd} 1325n {vdd} 1325.2n 0 1345n 0 1345.2n {vdd} 1365n {vdd} 1365.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1425n 0 1425.2n {vdd} 1445n {vdd} 1445.2n 0 1465n 0 1465.2n {vdd})
xin_a2 a2_in a2 vbench 0 input_buffer
vin_a3 a3_in 0 pwl(0n 0 165n 0 165.2n {vdd} 325n {vdd} 325.2n 0 485n 0 485.2n {vdd} 645n {vdd} 645.2n 0 805n 0 805.2n {vdd} 1005n {vdd} 1005.2n 0 1025n 0 1025.2n {vdd} 1045n {vdd} 1045.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1105n 0 1105.2n {vdd} 1125n {vdd} 1125.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1185n 0 1185.2n {vdd} 1205n {vdd} 1205.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1265n 0 1265.2n {vdd} 1285n {vdd} 1285.2n 0 1305n 0 1305.2n {vdd})
xin_a3 a3_in a3 vbench 0 input_buffer
vin_d0 d0_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d0 d0_in d0 vbench 0 input_buffer
vin_d1 d1_in 0 pwl(0n 0 10n 0 10.2n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd} 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d1 d1_in d1 vbench 0 input_buffer
vin_d2 d2_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d2 d2_in d2 vbench 0 input_buffer
vin_d3 d3_in 0 pwl(0n 0 10n 0 10.2n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd} 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d3 d3_in d3 vbench 0 input_buffer
vin_d4 d4_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d4 d4_in d4 vbench 0 input_buffer
vin_d5 d5_in 0 pwl(0n 0 10n 0 10.2n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd} 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d5 d5_in d5 vbench 0 input_buffer
vin_d6 d6_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d6 d6_in d6 vbench 0 input_buffer
vin_d7 d7_in 0 pwl(0n 0 10n 0 10.2n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd} 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d7 d7_in d7 vbench 0 input_buffer
vin_d8 d8_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d8 d8_in d8 vbench 0 input_buffer
vin_d9 d9_in 0 pwl(0n 0 10n 0 10.2n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd} 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d9 d9_in d9 vbench 0 input_buffer
vin_d10 d10_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d10 d10_in d10 vbench 0 input_buffer
vin_d11 d11_in 0 pwl(0n 0 10n 0 10.2n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd} 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d11 d11_in d11 vbench 0 input_buffer
vin_d12 d12_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d12 d12_in d12 vbench 0 input_buffer
vin_d13 d13_in 0 pwl(0n 0 10n 0 10.2n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd} 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d13 d13_in d13 vbench 0 input_buffer
vin_d14 d14_in 0 pwl(0n 0 25n 0 25.2n {vdd} 45n {vdd} 45.2n 0 65n 0 65.2n {vdd} 85n {vdd} 85.2n 0 105n 0 105.2n {vdd} 125n {vdd} 125.2n 0 145n 0 145.2n {vdd} 165n {vdd} 165.2n 0 185n 0 185.2n {vdd} 205n {vdd} 205.2n 0 225n 0 225.2n {vdd} 245n {vdd} 245.2n 0 265n 0 265.2n {vdd} 285n {vdd} 285.2n 0 305n 0 305.2n {vdd} 325n {vdd} 325.2n 0 645n 0 645.2n {vdd} 665n {vdd} 665.2n 0 685n 0 685.2n {vdd} 705n {vdd} 705.2n 0 725n 0 725.2n {vdd} 745n {vdd} 745.2n 0 765n 0 765.2n {vdd} 785n {vdd} 785.2n 0 805n 0 805.2n {vdd} 825n {vdd} 825.2n 0 845n 0 845.2n {vdd} 865n {vdd} 865.2n 0 885n 0 885.2n {vdd} 905n {vdd} 905.2n 0 925n 0 925.2n {vdd} 945n {vdd} 945.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d14 d14_in d14 vbench 0 input_buffer
vin_d15 d15_in 0 pwl(0n 0 10n 0 10.2n {vdd} 25n {vdd} 25.2n 0 45n 0 45.2n {vdd} 65n {vdd} 65.2n 0 85n 0 85.2n {vdd} 105n {vdd} 105.2n 0 125n 0 125.2n {vdd} 145n {vdd} 145.2n 0 165n 0 165.2n {vdd} 185n {vdd} 185.2n 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0 245n 0 245.2n {vdd} 265n {vdd} 265.2n 0 285n 0 285.2n {vdd} 305n {vdd} 305.2n 0 665n 0 665.2n {vdd} 685n {vdd} 685.2n 0 705n 0 705.2n {vdd} 725n {vdd} 725.2n 0 745n 0 745.2n {vdd} 765n {vdd} 765.2n 0 785n 0 785.2n {vdd} 805n {vdd} 805.2n 0 825n 0 825.2n {vdd} 845n {vdd} 845.2n 0 865n 0 865.2n {vdd} 885n {vdd} 885.2n 0 905n 0 905.2n {vdd} 925n {vdd} 925.2n 0 945n 0 945.2n {vdd} 965n {vdd} 965.2n 0 985n 0 985.2n {vdd} 1005n {vdd} 1005.2n 0 1065n 0 1065.2n {vdd} 1085n {vdd} 1085.2n 0 1145n 0 1145.2n {vdd} 1165n {vdd} 1165.2n 0 1225n 0 1225.2n {vdd} 1245n {vdd} 1245.2n 0 1305n 0 1305.2n {vdd} 1325n {vdd} 1325.2n 0 1385n 0 1385.2n {vdd} 1405n {vdd} 1405.2n 0 1465n 0 1465.2n {vdd} 1485n {vdd} 1485.2n 0 1545n 0 1545.2n {vdd} 1565n {vdd} 1565.2n 0)
xin_d15 d15_in d15 vbench 0 input_buffer
vin_dly0 dly0_in 0 0
xin_dly0 dly0_in dly0 vbench 0 input_buffer
vin_dly1 dly1_in 0 0
xin_dly1 dly1_in dly1 vbench 0 input_buffer
vin_dly2 dly2_in 0 0
xin_dly2 dly2_in dly2 vbench 0 input_buffer

* ------------------------------------------------------------------------------
* Macro and its loads
* ------------------------------------------------------------------------------
xdut
+ vdd 0 clk en we a0 a1 a2 a3 d0
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
+ d11 d12 d13 d14 d15 dly0 dly1 dly2 dout0 dout1
+ dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 q0_0 q0_1 q0_2 q0_3 q0_4 q0_5
+ q0_6 q0_7 q0_8 q0_9 q0_10 q0_11 q0_12 q0_13 q0_14 q0_15
+ q1_0 q1_1 q1_2 q1_3 q1_4 q1_5 q1_6 q1_7 q1_8 q1_9
+ q1_10 q1_11 q1_12 q1_13 q1_14 q1_15 q2_0 q2_1 q2_2 q2_3
+ q2_4 q2_5 q2_6 q2_7 q2_8 q2_9 q2_10 q2_11 q2_12 q2_13
+ q2_14 q2_15 q3_0 q3_1 q3_2 q3_3 q3_4 q3_5 q3_6 q3_7
+ q3_8 q3_9 q3_10 q3_11 q3_12 q3_13 q3_14 q3_15 q4_0 q4_1
+ q4_2 q4_3 q4_4 q4_5 q4_6 q4_7 q4_8 q4_9 q4_10 q4_11
+ q4_12 q4_13 q4_14 q4_15 q5_0 q5_1 q5_2 q5_3 q5_4 q5_5
+ q5_6 q5_7 q5_8 q5_9 q5_10 q5_11 q5_12 q5_13 q5_14 q5_15
+ q6_0 q6_1 q6_2 q6_3 q6_4 q6_5 q6_6 q6_7 q6_8 q6_9
+ q6_10 q6_11 q6_12 q6_13 q6_14 q6_15 q7_0 q7_1 q7_2 q7_3
+ q7_4 q7_5 q7_6 q7_7 q7_8 q7_9 q7_10 q7_11 q7_12 q7_13
+ q7_14 q7_15 q8_0 q8_1 q8_2 q8_3 q8_4 q8_5 q8_6 q8_7
+ q8_8 q8_9 q8_10 q8_11 q8_12 q8_13 q8_14 q8_15 q9_0 q9_1
+ q9_2 q9_3 q9_4 q9_5 q9_6 q9_7 q9_8 q9_9 q9_10 q9_11
+ q9_12 q9_13 q9_14 q9_15 q10_0 q10_1 q10_2 q10_3 q10_4 q10_5
+ q10_6 q10_7 q10_8 q10_9 q10_10 q10_11 q10_12 q10_13 q10_14 q10_15
+ q11_0 q11_1 q11_2 q11_3 q11_4 q11_5 q11_6 q11_7 q11_8 q11_9
+ q11_10 q11_11 q11_12 q11_13 q11_14 q11_15 q12_0 q12_1 q12_2 q12_3
+ q12_4 q12_5 q12_6 q12_7 q12_8 q12_9 q12_10 q12_11 q12_12 q12_13
+ q12_14 q12_15 q13_0 q13_1 q13_2 q13_3 q13_4 q13_5 q13_6 q13_7
+ q13_8 q13_9 q13_10 q13_11 q13_12 q13_13 q13_14 q13_15 q14_0 q14_1
+ q14_2 q14_3 q14_4 q14_5 q14_6 q14_7 q14_8 q14_9 q14_10 q14_11
+ q14_12 q14_13 q14_14 q14_15
+ sessiletrimram
cload_q0_0 q0_0 0 20f
cload_q0_1 q0_1 0 20f
cload_q0_2 q0_2 0 20f
cload_q0_3 q0_3 0 20f
cload_q0_4 q0_4 0 20f
cload_q0_5 q0_5 0 20f
cload_q0_6 q0_6 0 20f
cload_q0_7 q0_7 0 20f
cload_q0_8 q0_8 0 20f
cload_q0_9 q0_9 0 20f
cload_q0_10 q0_10 0 20f
cload_q0_11 q0_11 0 20f
cload_q0_12 q0_12 0 20f
cload_q0_13 q0_13 0 20f
cload_q0_14 q0_14 0 20f
cload_q0_15 q0_15 0 20f
cload_q1_0 q1_0 0 20f
cload_q1_1 q1_1 0 20f
cload_q1_2 q1_2 0 20f
cload_q1_3 q1_3 0 20f
cload_q1_4 q1_4 0 20f
cload_q1_5 q1_5 0 20f
cload_q1_6 q1_6 0 20f
cload_q1_7 q1_7 0 20f
cload_q1_8 q1_8 0 20f
cload_q1_9 q1_9 0 20f
cload_q1_10 q1_10 0 20f
cload_q1_11 q1_11 0 20f
cload_q1_12 q1_12 0 20f
cload_q1_13 q1_13 0 20f
cload_q1_14 q1_14 0 20f
cload_q1_15 q1_15 0 20f
cload_q2_0 q2_0 0 20f
cload_q2_1 q2_1 0 20f
cload_q2_2 q2_2 0 20f
cload_q2_3 q2_3 0 20f
cload_q2_4 q2_4 0 20f
cload_q2_5 q2_5 0 20f
cload_q2_6 q2_6 0 20f
cload_q2_7 q2_7 0 20f
cload_q2_8 q2_8 0 20f
cload_q2_9 q2_9 0 20f
cload_q2_10 q2_10 0 20f
cload_q2_11 q2_11 0 20f
cload_q2_12 q2_12 0 20f
cload_q2_13 q2_13 0 20f
cload_q2_14 q2_14 0 20f
cload_q2_15 q2_15 0 20f
cload_q3_0 q3_0 0 20f
cload_q3_1 q3_1 0 20f
cload_q3_2 q3_2 0 20f
cload_q3_3 q3_3 0 20f
cload_q3_4 q3_4 0 20f
cload_q3_5 q3_5 0 20f
cload_q3_6 q3_6 0 20f
cload_q3_7 q3_7 0 20f
cload_q3_8 q3_8 0 20f
cload_q3_9 q3_9 0 20f
cload_q3_10 q3_10 0 20f
cload_q3_11 q3_11 0 20f
cload_q3_12 q3_12 0 20f
cload_q3_13 q3_13 0 20f
cload_q3_14 q3_14 0 20f
cload_q3_15 q3_15 0 20f
cload_q4_0 q4_0 0 20f
cload_q4_1 q4_1 0 20f
cload_q4_2 q4_2 0 20f
cload_q4_3 q4_3 0 20f
cload_q4_4 q4_4 0 20f
cload_q4_5 q4_5 0 20f
cload_q4_6 q4_6 0 20f
cload_q4_7 q4_7 0 20f
cload_q4_8 q4_8 0 20f
cload_q4_9 q4_9 0 20f
cload_q4_10 q4_10 0 20f
cload_q4_11 q4_11 0 20f
cload_q4_12 q4_12 0 20f
cload_q4_13 q4_13 0 20f
cload_q4_14 q4_14 0 20f
cload_q4_15 q4_15 0 20f
cload_q5_0 q5_0 0 20f
cload_q5_1 q5_1 0 20f
cload_q5_2 q5_2 0 20f
cload_q5_3 q5_3 0 20f
cload_q5_4 q5_4 0 20f
cload_q5_5 q5_5 0 20f
cload_q5_6 q5_6 0 20f
cload_q5_7 q5_7 0 20f
cload_q5_8 q5_8 0 20f
cload_q5_9 q5_9 0 20f
cload_q5_10 q5_10 0 20f
cload_q5_11 q5_11 0 20f
cload_q5_12 q5_12 0 20f
cload_q5_13 q5_13 0 20f
cload_q5_14 q5_14 0 20f
cload_q5_15 q5_15 0 20f
cload_q6_0 q6_0 0 20f
cload_q6_1 q6_1 0 20f
cload_q6_2 q6_2 0 20f
cload_q6_3 q6_3 0 20f
cload_q6_4 q6_4 0 20f
cload_q6_5 q6_5 0 20f
cload_q6_6 q6_6 0 20f
cload_q6_7 q6_7 0 20f
cload_q6_8 q6_8 0 20f
cload_q6_9 q6_9 0 20f
cload_q6_10 q6_10 0 20f
cload_q6_11 q6_11 0 20f
cload_q6_12 q6_12 0 20f
cload_q6_13 q6_13 0 20f
cload_q6_14 q6_14 0 20f
cload_q6_15 q6_15 0 20f
cload_q7_0 q7_0 0 20f
cload_q7_1 q7_1 0 20f
cload_q7_2 q7_2 0 20f
cload_q7_3 q7_3 0 20f
cload_q7_4 q7_4 0 20f
cload_q7_5 q7_5 0 20f
cload_q7_6 q7_6 0 20f
cload_q7_7 q7_7 0 20f
cload_q7_8 q7_8 0 20f
cload_q7_9 q7_9 0 20f
cload_q7_10 q7_10 0 20f
cload_q7_11 q7_11 0 20f
cload_q7_12 q7_12 0 20f
cload_q7_13 q7_13 0 20f
cload_q7_14 q7_14 0 20f
cload_q7_15 q7_15 0 20f
cload_q8_0 q8_0 0 20f
cload_q8_1 q8_1 0 20f
cload_q8_2 q8_2 0 20f
cload_q8_3 q8_3 0 20f
cload_q8_4 q8_4 0 20f
cload_q8_5 q8_5 0 20f
cload_q8_6 q8_6 0 20f
cload_q8_7 q8_7 0 20f
cload_q8_8 q8_8 0 20f
cload_q8_9 q8_9 0 20f
cload_q8_10 q8_10 0 20f
cload_q8_11 q8_11 0 20f
cload_q8_12 q8_12 0 20f
cload_q8_13 q8_13 0 20f
cload_q8_14 q8_14 0 20f
cload_q8_15 q8_15 0 20f
cload_q9_0 q9_0 0 20f
cload_q9_1 q9_1 0 20f
cload_q9_2 q9_2 0 20f
cload_q9_3 q9_3 0 20f
cload_q9_4 q9_4 0 20f
cload_q9_5 q9_5 0 20f
cload_q9_6 q9_6 0 20f
cload_q9_7 q9_7 0 20f
cload_q9_8 q9_8 0 20f
cload_q9_9 q9_9 0 20f
cload_q9_10 q9_10 0 20f
cload_q9_11 q9_11 0 20f
cload_q9_12 q9_12 0 20f
cload_q9_13 q9_13 0 20f
cload_q9_14 q9_14 0 20f
cload_q9_15 q9_15 0 20f
cload_q10_0 q10_0 0 20f
cload_q10_1 q10_1 0 20f
cload_q10_2 q10_2 0 20f
cload_q10_3 q10_3 0 20f
cload_q10_4 q10_4 0 20f
cload_q10_5 q10_5 0 20f
cload_q10_6 q10_6 0 20f
cload_q10_7 q10_7 0 20f
cload_q10_8 q10_8 0 20f
cload_q10_9 q10_9 0 20f
cload_q10_10 q10_10 0 20f
cload_q10_11 q10_11 0 20f
cload_q10_12 q10_12 0 20f
cload_q10_13 q10_13 0 20f
cload_q10_14 q10_14 0 20f
cload_q10_15 q10_15 0 20f
cload_q11_0 q11_0 0 20f
cload_q11_1 q11_1 0 20f
cload_q11_2 q11_2 0 20f
cload_q11_3 q11_3 0 20f
cload_q11_4 q11_4 0 20f
cload_q11_5 q11_5 0 20f
cload_q11_6 q11_6 0 20f
cload_q11_7 q11_7 0 20f
cload_q11_8 q11_8 0 20f
cload_q11_9 q11_9 0 20f
cload_q11_10 q11_10 0 20f
cload_q11_11 q11_11 0 20f
cload_q11_12 q11_12 0 20f
cload_q11_13 q11_13 0 20f
cload_q11_14 q11_14 0 20f
cload_q11_15 q11_15 0 20f
cload_q12_0 q12_0 0 20f
cload_q12_1 q12_1 0 20f
cload_q12_2 q12_2 0 20f
cload_q12_3 q12_3 0 20f
cload_q12_4 q12_4 0 20f
cload_q12_5 q12_5 0 20f
cload_q12_6 q12_6 0 20f
cload_q12_7 q12_7 0 20f
cload_q12_8 q12_8 0 20f
cload_q12_9 q12_9 0 20f
cload_q12_10 q12_10 0 20f
cload_q12_11 q12_11 0 20f
cload_q12_12 q12_12 0 20f
cload_q12_13 q12_13 0 20f
cload_q12_14 q12_14 0 20f
cload_q12_15 q12_15 0 20f
cload_q13_0 q13_0 0 20f
cload_q13_1 q13_1 0 20f
cload_q13_2 q13_2 0 20f
cload_q13_3 q13_3 0 20f
cload_q13_4 q13_4 0 20f
cload_q13_5 q13_5 0 20f
cload_q13_6 q13_6 0 20f
cload_q13_7 q13_7 0 20f
cload_q13_8 q13_8 0 20f
cload_q13_9 q13_9 0 20f
cload_q13_10 q13_10 0 20f
cload_q13_11 q13_11 0 20f
cload_q13_12 q13_12 0 20f
cload_q13_13 q13_13 0 20f
cload_q13_14 q13_14 0 20f
cload_q13_15 q13_15 0 20f
cload_q14_0 q14_0 0 20f
cload_q14_1 q14_1 0 20f
cload_q14_2 q14_2 0 20f
cload_q14_3 q14_3 0 20f
cload_q14_4 q14_4 0 20f
cload_q14_5 q14_5 0 20f
cload_q14_6 q14_6 0 20f
cload_q14_7 q14_7 0 20f
cload_q14_8 q14_8 0 20f
cload_q14_9 q14_9 0 20f
cload_q14_10 q14_10 0 20f
cload_q14_11 q14_11 0 20f
cload_q14_12 q14_12 0 20f
cload_q14_13 q14_13 0 20f
cload_q14_14 q14_14 0 20f
cload_q14_15 q14_15 0 20f
cload_dout0 dout0 0 20f
cload_dout1 dout1 0 20f
cload_dout2 dout2 0 20f
cload_dout3 dout3 0 20f
cload_dout4 dout4 0 20f
cload_dout5 dout5 0 20f
cload_dout6 dout6 0 20f
cload_dout7 dout7 0 20f
cload_dout8 dout8 0 20f
cload_dout9 dout9 0 20f
cload_dout10 dout10 0 20f
cload_dout11 dout11 0 20f
cload_dout12 dout12 0 20f
cload_dout13 dout13 0 20f
cload_dout14 dout14 0 20f
cload_dout15 dout15 0 20f

* ------------------------------------------------------------------------------
* M1 threshold probe
* ------------------------------------------------------------------------------
ivt vbench vt_probe 333.333n
xvt vt_probe vt_probe 0 0 sg13_hv_nmos w=2.0u l=0.6u

* ------------------------------------------------------------------------------
* Replica cells preset to their written state
* ------------------------------------------------------------------------------
* Bench currents hold R1 written to 1 and R0 written to 0 through the
* supply ramp and fall to zero after it, so they load nothing later.
* They rise with the supply from zero, so that every source is zero at
* the operating point and every node starts at VSS.
ipreset_r1q 0 xdut.r1q pwl(0n 0 8n 30u 8.5n 0)
ipreset_r1b xdut.r1b 0 pwl(0n 0 8n 30u 8.5n 0)
ipreset_r0q xdut.r0q 0 pwl(0n 0 8n 30u 8.5n 0)
ipreset_r0b 0 xdut.r0b pwl(0n 0 8n 30u 8.5n 0)

* ------------------------------------------------------------------------------
* INV1 trip point
* ------------------------------------------------------------------------------
* A spare cell in hold on the bench supply, node a ramped over the whole run.
vtrip_a trip_a 0 pwl(0 0 1615n {vdd})
xtrip 0 0 0 vbench 0 trip_q trip_a trip_b vbench 0 bitcell

* The kit's MOS model keeps its own 1e-15 S from drain to source. gmin is
* set no higher and no shunt is used, so that the leakage of the devices
* alone sets a cold stored level.
.option gmin=1e-15

.tran 0.1n 1615n 0 2n
.control
set num_threads=1
save v(vdd) v(clk) v(xdut.wl_end) v(vt_probe) i(vmacro) v(xdut.r1q) v(xdut.r0q) v(xdut.rbl1)
save v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
save v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
save v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
save v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
save v(xdut.bl0) v(xdut.bl1) v(xdut.bl2) v(xdut.bl3) v(xdut.bl4) v(xdut.bl5) v(xdut.bl6) v(xdut.bl7)
save v(xdut.bl8) v(xdut.bl9) v(xdut.bl10) v(xdut.bl11) v(xdut.bl12) v(xdut.bl13) v(xdut.bl14) v(xdut.bl15)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(q0_0) v(q0_1) v(q0_2) v(q0_3) v(q0_4) v(q0_5) v(q0_6) v(q0_7)
save v(q0_8) v(q0_9) v(q0_10) v(q0_11) v(q0_12) v(q0_13) v(q0_14) v(q0_15)
save v(xdut.xarray.b0_0) v(xdut.xarray.b0_1) v(xdut.xarray.b0_2) v(xdut.xarray.b0_3) v(xdut.xarray.b0_4) v(xdut.xarray.b0_5) v(xdut.xarray.b0_6) v(xdut.xarray.b0_7)
save v(xdut.xarray.b0_8) v(xdut.xarray.b0_9) v(xdut.xarray.b0_10) v(xdut.xarray.b0_11) v(xdut.xarray.b0_12) v(xdut.xarray.b0_13) v(xdut.xarray.b0_14) v(xdut.xarray.b0_15)
save v(q1_0) v(q1_1) v(q1_2) v(q1_3) v(q1_4) v(q1_5) v(q1_6) v(q1_7)
save v(q1_8) v(q1_9) v(q1_10) v(q1_11) v(q1_12) v(q1_13) v(q1_14) v(q1_15)
save v(xdut.xarray.b1_0) v(xdut.xarray.b1_1) v(xdut.xarray.b1_2) v(xdut.xarray.b1_3) v(xdut.xarray.b1_4) v(xdut.xarray.b1_5) v(xdut.xarray.b1_6) v(xdut.xarray.b1_7)
save v(xdut.xarray.b1_8) v(xdut.xarray.b1_9) v(xdut.xarray.b1_10) v(xdut.xarray.b1_11) v(xdut.xarray.b1_12) v(xdut.xarray.b1_13) v(xdut.xarray.b1_14) v(xdut.xarray.b1_15)
save v(q2_0) v(q2_1) v(q2_2) v(q2_3) v(q2_4) v(q2_5) v(q2_6) v(q2_7)
save v(q2_8) v(q2_9) v(q2_10) v(q2_11) v(q2_12) v(q2_13) v(q2_14) v(q2_15)
save v(xdut.xarray.b2_0) v(xdut.xarray.b2_1) v(xdut.xarray.b2_2) v(xdut.xarray.b2_3) v(xdut.xarray.b2_4) v(xdut.xarray.b2_5) v(xdut.xarray.b2_6) v(xdut.xarray.b2_7)
save v(xdut.xarray.b2_8) v(xdut.xarray.b2_9) v(xdut.xarray.b2_10) v(xdut.xarray.b2_11) v(xdut.xarray.b2_12) v(xdut.xarray.b2_13) v(xdut.xarray.b2_14) v(xdut.xarray.b2_15)
save v(q3_0) v(q3_1) v(q3_2) v(q3_3) v(q3_4) v(q3_5) v(q3_6) v(q3_7)
save v(q3_8) v(q3_9) v(q3_10) v(q3_11) v(q3_12) v(q3_13) v(q3_14) v(q3_15)
save v(xdut.xarray.b3_0) v(xdut.xarray.b3_1) v(xdut.xarray.b3_2) v(xdut.xarray.b3_3) v(xdut.xarray.b3_4) v(xdut.xarray.b3_5) v(xdut.xarray.b3_6) v(xdut.xarray.b3_7)
save v(xdut.xarray.b3_8) v(xdut.xarray.b3_9) v(xdut.xarray.b3_10) v(xdut.xarray.b3_11) v(xdut.xarray.b3_12) v(xdut.xarray.b3_13) v(xdut.xarray.b3_14) v(xdut.xarray.b3_15)
save v(q4_0) v(q4_1) v(q4_2) v(q4_3) v(q4_4) v(q4_5) v(q4_6) v(q4_7)
save v(q4_8) v(q4_9) v(q4_10) v(q4_11) v(q4_12) v(q4_13) v(q4_14) v(q4_15)
save v(xdut.xarray.b4_0) v(xdut.xarray.b4_1) v(xdut.xarray.b4_2) v(xdut.xarray.b4_3) v(xdut.xarray.b4_4) v(xdut.xarray.b4_5) v(xdut.xarray.b4_6) v(xdut.xarray.b4_7)
save v(xdut.xarray.b4_8) v(xdut.xarray.b4_9) v(xdut.xarray.b4_10) v(xdut.xarray.b4_11) v(xdut.xarray.b4_12) v(xdut.xarray.b4_13) v(xdut.xarray.b4_14) v(xdut.xarray.b4_15)
save v(q5_0) v(q5_1) v(q5_2) v(q5_3) v(q5_4) v(q5_5) v(q5_6) v(q5_7)
save v(q5_8) v(q5_9) v(q5_10) v(q5_11) v(q5_12) v(q5_13) v(q5_14) v(q5_15)
save v(xdut.xarray.b5_0) v(xdut.xarray.b5_1) v(xdut.xarray.b5_2) v(xdut.xarray.b5_3) v(xdut.xarray.b5_4) v(xdut.xarray.b5_5) v(xdut.xarray.b5_6) v(xdut.xarray.b5_7)
save v(xdut.xarray.b5_8) v(xdut.xarray.b5_9) v(xdut.xarray.b5_10) v(xdut.xarray.b5_11) v(xdut.xarray.b5_12) v(xdut.xarray.b5_13) v(xdut.xarray.b5_14) v(xdut.xarray.b5_15)
save v(q6_0) v(q6_1) v(q6_2) v(q6_3) v(q6_4) v(q6_5) v(q6_6) v(q6_7)
save v(q6_8) v(q6_9) v(q6_10) v(q6_11) v(q6_12) v(q6_13) v(q6_14) v(q6_15)
save v(xdut.xarray.b6_0) v(xdut.xarray.b6_1) v(xdut.xarray.b6_2) v(xdut.xarray.b6_3) v(xdut.xarray.b6_4) v(xdut.xarray.b6_5) v(xdut.xarray.b6_6) v(xdut.xarray.b6_7)
save v(xdut.xarray.b6_8) v(xdut.xarray.b6_9) v(xdut.xarray.b6_10) v(xdut.xarray.b6_11) v(xdut.xarray.b6_12) v(xdut.xarray.b6_13) v(xdut.xarray.b6_14) v(xdut.xarray.b6_15)
save v(q7_0) v(q7_1) v(q7_2) v(q7_3) v(q7_4) v(q7_5) v(q7_6) v(q7_7)
save v(q7_8) v(q7_9) v(q7_10) v(q7_11) v(q7_12) v(q7_13) v(q7_14) v(q7_15)
save v(xdut.xarray.b7_0) v(xdut.xarray.b7_1) v(xdut.xarray.b7_2) v(xdut.xarray.b7_3) v(xdut.xarray.b7_4) v(xdut.xarray.b7_5) v(xdut.xarray.b7_6) v(xdut.xarray.b7_7)
save v(xdut.xarray.b7_8) v(xdut.xarray.b7_9) v(xdut.xarray.b7_10) v(xdut.xarray.b7_11) v(xdut.xarray.b7_12) v(xdut.xarray.b7_13) v(xdut.xarray.b7_14) v(xdut.xarray.b7_15)
save v(q8_0) v(q8_1) v(q8_2) v(q8_3) v(q8_4) v(q8_5) v(q8_6) v(q8_7)
save v(q8_8) v(q8_9) v(q8_10) v(q8_11) v(q8_12) v(q8_13) v(q8_14) v(q8_15)
save v(xdut.xarray.b8_0) v(xdut.xarray.b8_1) v(xdut.xarray.b8_2) v(xdut.xarray.b8_3) v(xdut.xarray.b8_4) v(xdut.xarray.b8_5) v(xdut.xarray.b8_6) v(xdut.xarray.b8_7)
save v(xdut.xarray.b8_8) v(xdut.xarray.b8_9) v(xdut.xarray.b8_10) v(xdut.xarray.b8_11) v(xdut.xarray.b8_12) v(xdut.xarray.b8_13) v(xdut.xarray.b8_14) v(xdut.xarray.b8_15)
save v(q9_0) v(q9_1) v(q9_2) v(q9_3) v(q9_4) v(q9_5) v(q9_6) v(q9_7)
save v(q9_8) v(q9_9) v(q9_10) v(q9_11) v(q9_12) v(q9_13) v(q9_14) v(q9_15)
save v(xdut.xarray.b9_0) v(xdut.xarray.b9_1) v(xdut.xarray.b9_2) v(xdut.xarray.b9_3) v(xdut.xarray.b9_4) v(xdut.xarray.b9_5) v(xdut.xarray.b9_6) v(xdut.xarray.b9_7)
save v(xdut.xarray.b9_8) v(xdut.xarray.b9_9) v(xdut.xarray.b9_10) v(xdut.xarray.b9_11) v(xdut.xarray.b9_12) v(xdut.xarray.b9_13) v(xdut.xarray.b9_14) v(xdut.xarray.b9_15)
save v(q10_0) v(q10_1) v(q10_2) v(q10_3) v(q10_4) v(q10_5) v(q10_6) v(q10_7)
save v(q10_8) v(q10_9) v(q10_10) v(q10_11) v(q10_12) v(q10_13) v(q10_14) v(q10_15)
save v(xdut.xarray.b10_0) v(xdut.xarray.b10_1) v(xdut.xarray.b10_2) v(xdut.xarray.b10_3) v(xdut.xarray.b10_4) v(xdut.xarray.b10_5) v(xdut.xarray.b10_6) v(xdut.xarray.b10_7)
save v(xdut.xarray.b10_8) v(xdut.xarray.b10_9) v(xdut.xarray.b10_10) v(xdut.xarray.b10_11) v(xdut.xarray.b10_12) v(xdut.xarray.b10_13) v(xdut.xarray.b10_14) v(xdut.xarray.b10_15)
save v(q11_0) v(q11_1) v(q11_2) v(q11_3) v(q11_4) v(q11_5) v(q11_6) v(q11_7)
save v(q11_8) v(q11_9) v(q11_10) v(q11_11) v(q11_12) v(q11_13) v(q11_14) v(q11_15)
save v(xdut.xarray.b11_0) v(xdut.xarray.b11_1) v(xdut.xarray.b11_2) v(xdut.xarray.b11_3) v(xdut.xarray.b11_4) v(xdut.xarray.b11_5) v(xdut.xarray.b11_6) v(xdut.xarray.b11_7)
save v(xdut.xarray.b11_8) v(xdut.xarray.b11_9) v(xdut.xarray.b11_10) v(xdut.xarray.b11_11) v(xdut.xarray.b11_12) v(xdut.xarray.b11_13) v(xdut.xarray.b11_14) v(xdut.xarray.b11_15)
save v(q12_0) v(q12_1) v(q12_2) v(q12_3) v(q12_4) v(q12_5) v(q12_6) v(q12_7)
save v(q12_8) v(q12_9) v(q12_10) v(q12_11) v(q12_12) v(q12_13) v(q12_14) v(q12_15)
save v(xdut.xarray.b12_0) v(xdut.xarray.b12_1) v(xdut.xarray.b12_2) v(xdut.xarray.b12_3) v(xdut.xarray.b12_4) v(xdut.xarray.b12_5) v(xdut.xarray.b12_6) v(xdut.xarray.b12_7)
save v(xdut.xarray.b12_8) v(xdut.xarray.b12_9) v(xdut.xarray.b12_10) v(xdut.xarray.b12_11) v(xdut.xarray.b12_12) v(xdut.xarray.b12_13) v(xdut.xarray.b12_14) v(xdut.xarray.b12_15)
save v(q13_0) v(q13_1) v(q13_2) v(q13_3) v(q13_4) v(q13_5) v(q13_6) v(q13_7)
save v(q13_8) v(q13_9) v(q13_10) v(q13_11) v(q13_12) v(q13_13) v(q13_14) v(q13_15)
save v(xdut.xarray.b13_0) v(xdut.xarray.b13_1) v(xdut.xarray.b13_2) v(xdut.xarray.b13_3) v(xdut.xarray.b13_4) v(xdut.xarray.b13_5) v(xdut.xarray.b13_6) v(xdut.xarray.b13_7)
save v(xdut.xarray.b13_8) v(xdut.xarray.b13_9) v(xdut.xarray.b13_10) v(xdut.xarray.b13_11) v(xdut.xarray.b13_12) v(xdut.xarray.b13_13) v(xdut.xarray.b13_14) v(xdut.xarray.b13_15)
save v(q14_0) v(q14_1) v(q14_2) v(q14_3) v(q14_4) v(q14_5) v(q14_6) v(q14_7)
save v(q14_8) v(q14_9) v(q14_10) v(q14_11) v(q14_12) v(q14_13) v(q14_14) v(q14_15)
save v(xdut.xarray.b14_0) v(xdut.xarray.b14_1) v(xdut.xarray.b14_2) v(xdut.xarray.b14_3) v(xdut.xarray.b14_4) v(xdut.xarray.b14_5) v(xdut.xarray.b14_6) v(xdut.xarray.b14_7)
save v(xdut.xarray.b14_8) v(xdut.xarray.b14_9) v(xdut.xarray.b14_10) v(xdut.xarray.b14_11) v(xdut.xarray.b14_12) v(xdut.xarray.b14_13) v(xdut.xarray.b14_14) v(xdut.xarray.b14_15)
save v(xdut.xarray.q15_0) v(xdut.xarray.q15_1) v(xdut.xarray.q15_2) v(xdut.xarray.q15_3) v(xdut.xarray.q15_4) v(xdut.xarray.q15_5) v(xdut.xarray.q15_6) v(xdut.xarray.q15_7)
save v(xdut.xarray.q15_8) v(xdut.xarray.q15_9) v(xdut.xarray.q15_10) v(xdut.xarray.q15_11) v(xdut.xarray.q15_12) v(xdut.xarray.q15_13) v(xdut.xarray.q15_14) v(xdut.xarray.q15_15)
save v(xdut.xarray.b15_0) v(xdut.xarray.b15_1) v(xdut.xarray.b15_2) v(xdut.xarray.b15_3) v(xdut.xarray.b15_4) v(xdut.xarray.b15_5) v(xdut.xarray.b15_6) v(xdut.xarray.b15_7)
save v(xdut.xarray.b15_8) v(xdut.xarray.b15_9) v(xdut.xarray.b15_10) v(xdut.xarray.b15_11) v(xdut.xarray.b15_12) v(xdut.xarray.b15_13) v(xdut.xarray.b15_14) v(xdut.xarray.b15_15)
save v(xdut.xarray.a0_1) v(xdut.xarray.a0_3) v(xdut.xarray.a0_5) v(xdut.xarray.a0_7) v(xdut.xarray.a0_9) v(xdut.xarray.a0_11) v(xdut.xarray.a0_13) v(xdut.xarray.a0_15)
save v(xdut.xarray.a1_0) v(xdut.xarray.a1_2) v(xdut.xarray.a1_4) v(xdut.xarray.a1_6) v(xdut.xarray.a1_8) v(xdut.xarray.a1_10) v(xdut.xarray.a1_12) v(xdut.xarray.a1_14)
save v(xdut.xarray.a2_1) v(xdut.xarray.a2_3) v(xdut.xarray.a2_5) v(xdut.xarray.a2_7) v(xdut.xarray.a2_9) v(xdut.xarray.a2_11) v(xdut.xarray.a2_13) v(xdut.xarray.a2_15)
save v(xdut.xarray.a3_0) v(xdut.xarray.a3_2) v(xdut.xarray.a3_4) v(xdut.xarray.a3_6) v(xdut.xarray.a3_8) v(xdut.xarray.a3_10) v(xdut.xarray.a3_12) v(xdut.xarray.a3_14)
save v(xdut.xarray.a4_1) v(xdut.xarray.a4_3) v(xdut.xarray.a4_5) v(xdut.xarray.a4_7) v(xdut.xarray.a4_9) v(xdut.xarray.a4_11) v(xdut.xarray.a4_13) v(xdut.xarray.a4_15)
save v(xdut.xarray.a5_0) v(xdut.xarray.a5_2) v(xdut.xarray.a5_4) v(xdut.xarray.a5_6) v(xdut.xarray.a5_8) v(xdut.xarray.a5_10) v(xdut.xarray.a5_12) v(xdut.xarray.a5_14)
save v(xdut.xarray.a6_1) v(xdut.xarray.a6_3) v(xdut.xarray.a6_5) v(xdut.xarray.a6_7) v(xdut.xarray.a6_9) v(xdut.xarray.a6_11) v(xdut.xarray.a6_13) v(xdut.xarray.a6_15)
save v(xdut.xarray.a7_0) v(xdut.xarray.a7_2) v(xdut.xarray.a7_4) v(xdut.xarray.a7_6) v(xdut.xarray.a7_8) v(xdut.xarray.a7_10) v(xdut.xarray.a7_12) v(xdut.xarray.a7_14)
save v(xdut.xarray.a8_1) v(xdut.xarray.a8_3) v(xdut.xarray.a8_5) v(xdut.xarray.a8_7) v(xdut.xarray.a8_9) v(xdut.xarray.a8_11) v(xdut.xarray.a8_13) v(xdut.xarray.a8_15)
save v(xdut.xarray.a9_0) v(xdut.xarray.a9_2) v(xdut.xarray.a9_4) v(xdut.xarray.a9_6) v(xdut.xarray.a9_8) v(xdut.xarray.a9_10) v(xdut.xarray.a9_12) v(xdut.xarray.a9_14)
save v(xdut.xarray.a10_1) v(xdut.xarray.a10_3) v(xdut.xarray.a10_5) v(xdut.xarray.a10_7) v(xdut.xarray.a10_9) v(xdut.xarray.a10_11) v(xdut.xarray.a10_13) v(xdut.xarray.a10_15)
save v(xdut.xarray.a11_0) v(xdut.xarray.a11_2) v(xdut.xarray.a11_4) v(xdut.xarray.a11_6) v(xdut.xarray.a11_8) v(xdut.xarray.a11_10) v(xdut.xarray.a11_12) v(xdut.xarray.a11_14)
save v(xdut.xarray.a12_1) v(xdut.xarray.a12_3) v(xdut.xarray.a12_5) v(xdut.xarray.a12_7) v(xdut.xarray.a12_9) v(xdut.xarray.a12_11) v(xdut.xarray.a12_13) v(xdut.xarray.a12_15)
save v(xdut.xarray.a13_0) v(xdut.xarray.a13_2) v(xdut.xarray.a13_4) v(xdut.xarray.a13_6) v(xdut.xarray.a13_8) v(xdut.xarray.a13_10) v(xdut.xarray.a13_12) v(xdut.xarray.a13_14)
save v(xdut.xarray.a14_1) v(xdut.xarray.a14_3) v(xdut.xarray.a14_5) v(xdut.xarray.a14_7) v(xdut.xarray.a14_9) v(xdut.xarray.a14_11) v(xdut.xarray.a14_13) v(xdut.xarray.a14_15)
save v(trip_a) v(trip_b)
run
set filetype=binary
write macro.raw
.endc
.end
