Bias ring output off ratio with one wide device
===============================================

With the 40 uA ring output drawn as one W 16 um device against the W 4 um diode, the operating point at tt gave 47 uA for 11 uA in the 10 uA outputs, a ratio of 4.28 instead of 4. The kit's threshold shift depends on width, so a wide device does not copy a narrow one by area. The ring output and the K = 4 core device were both redrawn as four copies of the unit device, and the ratio came back to 3.99. The operating-point sweep of the bias core at tt showed it.
