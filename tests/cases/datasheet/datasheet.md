# Test datasheet

<!-- characteristics: written by make datasheet (tools/datasheet.py) -->
<!-- end of characteristics -->

Text between the tables stays.

<!-- corners: written by make datasheet (tools/datasheet.py) -->
<!-- end of corners -->

<!-- layout: written by make datasheet (tools/datasheet.py) -->
<!-- end of layout -->

<!-- open items: written by make datasheet (tools/datasheet.py) -->
<!-- end of open items -->
