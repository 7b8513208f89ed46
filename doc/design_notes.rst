=====================
maepix Design Notes
=====================

Each design failure met while building the cluster is kept here with its
cause and its fix, newest last.

1. First cut at transistor level
================================

