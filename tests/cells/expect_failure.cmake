# runs cellgen with ARGS (a ;-list) and passes when it exits with status 1 and its error
# output matches EXPECT; a crash or a zero status fails
if(NOT CELLGEN OR NOT ARGS OR EXPECT STREQUAL "")
  message(FATAL_ERROR "expect_failure.cmake needs CELLGEN, ARGS and a non-empty EXPECT")
endif()
# a failed run must leave no layout behind, so the file named by NO_FILE is removed first
if(NO_FILE)
  file(REMOVE ${NO_FILE})
endif()
execute_process(COMMAND ${CELLGEN} ${ARGS} RESULT_VARIABLE status ERROR_VARIABLE errors OUTPUT_QUIET)
if(NOT status STREQUAL "1")
  message(FATAL_ERROR "cellgen exited with '${status}', expected 1:\n${errors}")
endif()
if(NOT errors MATCHES "${EXPECT}")
  message(FATAL_ERROR "cellgen's errors do not mention '${EXPECT}':\n${errors}")
endif()
if(NO_FILE AND EXISTS ${NO_FILE})
  message(FATAL_ERROR "cellgen failed but wrote ${NO_FILE}")
endif()
