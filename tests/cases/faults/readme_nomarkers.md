A made-up README without the markers of the faults table.
