.. ============================================================================
.. failures.rst         HODEC design failures, causes and fixes
.. ============================================================================

=======================
HODEC design failures
=======================

Each design failure met while building HODEC is kept here with its cause and
its fix, in the order they were met.

