Sink parts of one side at both array ends
=========================================

The first OTA layout drew the fixed-sink and common-mode arrays in the same order (abba), so xsinkp and xcmp, which both drain fp, held the outer fingers of both arrays.
The drawn fingers gave the model sa = sb = 12.2 um for both fp parts and 25.2 um for both fn parts, so that the small stress difference between the two halves of an array added up on one side instead of cancelling.
The common-mode array is now drawn baab, and each side has one part on the outer fingers and one on the inner fingers.
