** not a netlist: Liberty text saved under a netlist name
library (bacelle__tt_027C_1v80) {
  cell (bacelle__c2_conv_1) {
    area : 6.256;
  }
}
