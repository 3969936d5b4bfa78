/* oblate-wafer's own garbled library: a line that is not Liberty, and no closing braces */
library (shipped_garbled) {
  time_unit : "1ns" ;
  this line is not liberty
  cell (broken) {
