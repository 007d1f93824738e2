===========================
watchlock design failures
===========================

Each design failure met while building the loop is kept here with its cause and its fix.

